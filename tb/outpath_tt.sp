output path at tt: dcc, outbuf on the spine load, duty_det and strongarm; duty against code, decisions near 48 and 52 percent, power, spine edges
.include ../build/corner/tt.sp
.include ../spice/dcc.sp
.include ../spice/outbuf.sp
.include ../spice/duty_det.sp
.include ../spice/strongarm.sp

.param code=16 pw=56.5p
.param trst=8n tint=16n

* supplies, one per block group
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}

* 8 GHz clock of about 45 percent duty through two inverters, the second sized as a dco output buffer
Vsrc src 0 pulse(0 {vdd} 0 10p 10p {pw-10p} 125p)
Ns1n s1 src 0 0 nmos_lvt l=20n nfin=2
Ns1p s1 src vddb vddb pmos_lvt l=20n nfin=2
Ns2n s2 s1 0 0 nmos_lvt l=20n nfin=4
Ns2p s2 s1 vddb vddb pmos_lvt l=20n nfin=4
Cs1 s1 0 {1f*wire}
Cs2 s2 0 {1f*wire}
Vcin s2 din 0

* code bits from dc sources through resistors
Vb0 vb0 0 {vdd*(code-2*floor(code/2))}
Vb1 vb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 vb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 vb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 vb4 0 {vdd*floor(code/16)}
Rb0 vb0 c0 {1k*rscale}
Rb1 vb1 c1 {1k*rscale}
Rb2 vb2 c2 {1k*rscale}
Rb3 vb3 c3 {1k*rscale}
Rb4 vb4 c4 {1k*rscale}

* dcc and outbuf
Xdcc din c0 c1 c2 c3 c4 dout vdd 0 dcc
Cdout dout 0 {1f*wire}
Xbuf dout spine vddo 0 outbuf

* spine load: kit BUFx16f input (2.3 fF) and 50 fF of wire
Ccell spine 0 2.3f
Cwire spine 0 50f

* detectors on the spine, chop low and chop high
Vrst rstr 0 pulse({vdd} 0 {trst} 30p 30p 1 2)
Nrsn rst1 rstr 0 0 nmos_lvt l=20n nfin=2
Nrsp rst1 rstr vddb vddb pmos_lvt l=20n nfin=2
Nrbn rst rst1 0 0 nmos_lvt l=20n nfin=2
Nrbp rst rst1 vddb vddb pmos_lvt l=20n nfin=2
Crs1 rst1 0 {1f*wire}
Crs rst 0 {1f*wire}
Vck ckr 0 pulse(0 {vdd} {trst+tint} 30p 30p 2n 1)
Nckn ck1 ckr 0 0 nmos_lvt l=20n nfin=2
Nckp ck1 ckr vddb vddb pmos_lvt l=20n nfin=2
Nckbn ck ck1 0 0 nmos_lvt l=20n nfin=2
Nckbp ck ck1 vddb vddb pmos_lvt l=20n nfin=2
Cck1 ck1 0 {1f*wire}
Cck ck 0 {1f*wire}
Vch0 vch0 0 0
Vch1 vch1 0 {vdd}
Rch0 vch0 chop0 {1k*rscale}
Rch1 vch1 chop1 {1k*rscale}
Xdet0 spine spine rst chop0 p0 n0 vddd 0 duty_det
Xdet1 spine spine rst chop1 p1 n1 vddd 0 duty_det
Xcmp0 ck p0 n0 q0 vddd 0 strongarm
Xcmp1 ck p1 n1 q1 vddd 0 strongarm
Cwp0 p0 0 {1f*wire}
Cwn0 n0 0 {1f*wire}
Cwp1 p1 0 {1f*wire}
Cwn1 n1 0 {1f*wire}
Cq0 q0 0 2f
Cq1 q1 0 2f

* BUFx16f input estimate: the cell's first stage (four fingers of 3 + 3 rvt fins), its second stage as load,
* and the extracted input net (0.41 fF to ground, 0.30 fF to the first stage output)
Vrep rep 0 pwl(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0)
Vmrep rep repa 0
Nr1n repy repa 0 0 nmos_rvt l=20n nfin=12
Nr1p repy repa vddb vddb pmos_rvt l=20n nfin=12
Nr2n repz repy 0 0 nmos_rvt l=20n nfin=48
Nr2p repz repy vddb vddb pmos_rvt l=20n nfin=48
Crg repa 0 0.41f
Crc repa repy 0.30f
Crz repz 0 20f

* integrators start at mid supply, where they sit between measurements
.ic v(p0)=0.35 v(n0)=0.35 v(p1)=0.35 v(n1)=0.35

.options method=trap
.control
set num_threads=1

* duty against code, 12 cycles each
foreach c 0 15 16 17 31
  alterparam code = $c
  reset
  tran 0.5p 1.5n 0 1p
  meas tran r1 when v(spine)=0.35 rise=8
  meas tran f1 when v(spine)=0.35 fall=8
  meas tran r2 when v(spine)=0.35 rise=9
  let d = 100*(f1-r1)/(r2-r1)
  set duty_code$c = "$&d"
  if $c = 16
    meas tran ir1 when v(din)=0.35 rise=8
    meas tran if1 when v(din)=0.35 fall=8
    meas tran ir2 when v(din)=0.35 rise=9
    let din = 100*(if1-ir1)/(ir2-ir1)
    set duty_in = "$&din"
    meas tran tr trig v(spine) val=0.07 rise=8 targ v(spine) val=0.63 rise=8
    meas tran tf trig v(spine) val=0.63 fall=8 targ v(spine) val=0.07 fall=8
    set spine_rise = "$&tr"
    set spine_fall = "$&tf"
    meas tran idcc avg i(VDD) from=0.375n to=1.375n
    meas tran ibuf avg i(VDDO) from=0.375n to=1.375n
    let pdcc = -idcc*0.7
    let pbuf = -ibuf*0.7
    set dcc_power = "$&pdcc"
    set outbuf_power = "$&pbuf"
    let tc0 = ir1-30p
    let tc1 = ir1+40p
    meas tran qcin integ i(Vcin) from=$&tc0 to=$&tc1
    let cin = abs(qcin)/0.7
    set dcc_cin = "$&cin"
    meas tran qrep integ i(Vmrep) from=190p to=600p
    let crep = abs(qrep)/0.7
    set spine_cell_cin = "$&crep"
  end
end
echo "duty_in = $duty_in"
echo "duty_code0 = $duty_code0"
echo "duty_code15 = $duty_code15"
echo "duty_code16 = $duty_code16"
echo "duty_code17 = $duty_code17"
echo "duty_code31 = $duty_code31"
let step1516 = $duty_code16 - $duty_code15
let step1617 = $duty_code17 - $duty_code16
let rdown = $duty_code16 - $duty_code0
let rup = $duty_code31 - $duty_code16
echo "step_15_16 = $&step1516"
echo "step_16_17 = $&step1617"
echo "range_down = $&rdown"
echo "range_up = $&rup"
echo "spine_rise = $spine_rise"
echo "spine_fall = $spine_fall"
echo "dcc_power = $dcc_power"
echo "outbuf_power = $outbuf_power"
echo "dcc_cin = $dcc_cin"
echo "spine_cell_cin = $spine_cell_cin"

* decisions: reset 8 ns, 4 reference cycles of integration, clock edge at 24 ns
foreach c 20 27
  alterparam code = $c
  reset
  tran 0.5p 25n 0 2.5p
  meas tran r1 when v(spine)=0.35 rise=150
  meas tran f1 when v(spine)=0.35 fall=150
  meas tran r2 when v(spine)=0.35 rise=151
  let d = 100*(f1-r1)/(r2-r1)
  meas tran vp0 find v(p0) at=23.95n
  meas tran vn0 find v(n0) at=23.95n
  meas tran vp1 find v(p1) at=23.95n
  meas tran vn1 find v(n1) at=23.95n
  meas tran vq0 find v(q0) at=24.8n
  meas tran vq1 find v(q1) at=24.8n
  meas tran idet avg i(VDDD) from=10n to=24n
  let diff0 = 1000*(vp0-vn0)
  let diff1 = 1000*(vp1-vn1)
  let bit0 = vq0 gt 0.35
  let bit1 = vq1 gt 0.35
  let pdet = -idet*0.7/2
  echo "duty_code$c = $&d"
  echo "det_chop0_code$c = $&diff0"
  echo "det_chop1_code$c = $&diff1"
  echo "q_chop0_code$c = $&bit0"
  echo "q_chop1_code$c = $&bit1"
  echo "det_power_code$c = $&pdet"
end
.endc
.end
