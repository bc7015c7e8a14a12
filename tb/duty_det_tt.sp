duty_det and strongarm at tt: decisions at spine duties of 49.7 and 50.3 percent over a full 32-cycle integration, both chop states
.include ../build/corner/tt.sp
.include ../spice/outbuf.sp
.include ../spice/duty_det.sp
.include ../spice/strongarm.sp

* pulse widths give 49.70 and 50.30 percent at the spine; the control block's times follow trst and tint
.param tper=125p tedge=20p pw=59.42p chopv=0
.param trst=8n tint=128n

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}

* spine replica: a pulse source into an inverter and the outbuf
Vsrc src 0 pulse(0 {vdd} 0 {tedge} {tedge} {pw-tedge} {tper})
Nan a src 0 0 nmos_lvt l=20n nfin=4
Nap a src vddb vddb pmos_lvt l=20n nfin=5
Ca a 0 {1f*wire}
Xbuf a spine vddb 0 outbuf

* spine load: kit BUFx16f input (2.3 fF) and 50 fF of wire
Ccell spine 0 2.3f
Cwire spine 0 50f

* reset for the first 8 ns, then integration; the comparator clock rises at the end of integration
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

* chop level through a resistor
Vch vch 0 {chopv}
Rch vch chop {1k*rscale}

X1 spine spine rst chop outp outn vddd 0 duty_det
X2 ck outp outn q vddd 0 strongarm
Cwp outp 0 {1f*wire}
Cwn outn 0 {1f*wire}
Cq q 0 2f

* integrators start at mid supply, where they sit between measurements
.ic v(outp)=0.35 v(outn)=0.35

.options method=trap
.control
set num_threads=1

* k = 0, 1: 49.7 percent with chop low, high; k = 2, 3: 50.3 percent
foreach k 0 1 2 3
  if $k < 2
    alterparam pw = 59.42p
  else
    alterparam pw = 60.17p
  end
  if $k = 0 | $k = 2
    alterparam chopv = 0
  else
    alterparam chopv = 0.7
  end
  reset
  tran 0.5p 137.5n 0 2.5p

  * spine duty at the 50 percent crossing, over 8 cycles before the decision
  meas tran r1 when v(spine)=0.35 rise=1000
  meas tran f1 when v(spine)=0.35 fall=1000
  meas tran r2 when v(spine)=0.35 rise=1008
  let duty = 800*(f1-r1)/(r2-r1)

  * integrator difference 50 ps before the clock edge at 136 ns, and the decision 1 ns after it
  meas tran vp find v(outp) at=135.95n
  meas tran vn find v(outn) at=135.95n
  meas tran vq find v(q) at=137n
  let diff = 1000*(vp-vn)
  let qbit = vq gt 0.35

  * detector and comparator supply over the integration
  meas tran idet avg i(VDDD) from=10n to=136n
  let power = -idet*0.7

  set duty$k = "$&duty"
  set diff$k = "$&diff"
  set q$k = "$&qbit"
  set power$k = "$&power"
end

echo "duty_lo = $duty0"
echo "duty_hi = $duty2"
echo "det_lo_chop0 = $diff0"
echo "det_lo_chop1 = $diff1"
echo "det_hi_chop0 = $diff2"
echo "det_hi_chop1 = $diff3"
echo "q_lo_chop0 = $q0"
echo "q_lo_chop1 = $q1"
echo "q_hi_chop0 = $q2"
echo "q_hi_chop1 = $q3"

* spine duty at which each chop state's difference crosses zero, by interpolation
let zero0 = $duty0 + ($duty2 - $duty0) * $diff0 / ($diff0 - $diff2)
let zero1 = $duty0 + ($duty2 - $duty0) * $diff1 / ($diff1 - $diff3)
echo "det_zero_chop0 = $&zero0"
echo "det_zero_chop1 = $&zero1"
echo "det_power = $power0"
.endc
.end
