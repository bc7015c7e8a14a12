ilfd at tt: division ratio from 1.0 to 3.5 times the free-running frequency on the preset code
.include ../build/corner/tt.sp
.include ../spice/ilfd.sp

* The driver supply starts at half rail, so inj sits at its average when the coupling
* capacitors are charged at the operating point and the gate bias needs no settling.
VDD vdd 0 {vdd}
VDR vdr 0 pwl(0 {vdd/2} 10p {vdd})
VDL vdl 0 {vdd}

* injection, pulse source through two inverters as the dco output stage
Vsrc src 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
Rsrc src s1 100
Nd1p d1 s1 vdr vdr pmos_lvt l=20n nfin=2
Nd1n d1 s1 0 0 nmos_lvt l=20n nfin=2
Nd2p d2 d1 vdr vdr pmos_lvt l=20n nfin=3
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=3
Cwinj d2 0 {1f*wire}
Vprobe d2 inj 0

* codes through resistors
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Rk0 k0 code0 2k
Rk1 k1 code1 2k
Rk2 k2 code2 2k
Rk3 k3 code3 2k

X1 inj code0 code1 code2 code3 out vdd 0 ilfd

* out load, the clock buffer of tspc_div and wire
Cwout out 0 {1f*wire}
Nl1p ckb out vdl vdl pmos_lvt l=20n nfin=2
Nl1n ckb out 0 0 nmos_lvt l=20n nfin=2
Nl2p ck ckb vdl vdl pmos_lvt l=20n nfin=4
Nl2n ck ckb 0 0 nmos_lvt l=20n nfin=4
Cwckb ckb 0 {0.15f*wire}
Cck ck 0 3f

.ic v(x1.n1)=0
.options method=trap

.control
set num_threads=1
* op does not converge on the free ring, so the supply and bias values come from a short
* transient that starts from the .ic
tran 1p 10p
let vdv = v(vdd)[0]
set vd = $&vdv
let vhv = vdv/2
set vh = $&vhv
destroy all

* preset code for 8.0 GHz from tb/ilfd_tt.sp
set code = 14

setplot const
let nruns = 0
let nbad = 0
let f0 = 0
let fset = 3n
let tstop = 0
let tend = 0
let b0 = $vd*($code - 2*floor($code/2))
let b1 = $vd*(floor($code/2) - 2*floor($code/4))
let b2 = $vd*(floor($code/4) - 2*floor($code/8))
let b3 = $vd*floor($code/8)
alter vk0 dc = $&b0
alter vk1 dc = $&b1
alter vk2 dc = $&b2
alter vk3 dc = $&b3

* free-running frequency, inj held low
alter @vsrc[pulse] = [ 0 0 0 15p 15p 47.5p 125p ]
alter @vdr[pwl] = [ 0 $vd 10p $vd ]
let tstop = 6.5n
let tend = 0
tran 1p $&tstop 0 1p
let nruns = nruns + 1
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  let nbad = nbad + 1
end
let t1 = -1
let t2 = -1
meas tran t1 when v(out)=$vh rise=3 > /dev/null
meas tran t2 when v(out)=$vh rise=11 > /dev/null
let f0 = 8/(t2 - t1)
let fg = f0/1e9
echo "code_ratio = $code"
echo "f_free_ratio = $&fg"
destroy all

* The ratio is the input frequency over the output frequency across 12 output cycles. A run
* counts as locked when that is an integer n and the phase against inj moves less than 0.5 ps
* over the last 4 cycles; div_at gives n when locked and 0 otherwise.
foreach mult 100 125 150 175 200 225 250 275 300 325 350
  let fin = f0*$mult/100
  let per = 1/fin
  set per = $&per
  let pw = per/2 - 15p
  alter @vsrc[pulse] = [ $vd 0 0 15p 15p $&pw $per ]
  alter @vdr[pwl] = [ 0 $vh 10p $vd ]
  let tstop = fset + 22/f0
  let tend = 0
  tran 1p $&tstop 0 1p
  let nruns = nruns + 1
  let tend = time[length(time) - 1]
  if tend < 0.999*tstop
    let nbad = nbad + 1
  end
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(out)=$vh rise=1 td=$&fset > /dev/null
  meas tran tb when v(out)=$vh rise=5 td=$&fset > /dev/null
  meas tran tc when v(out)=$vh rise=9 td=$&fset > /dev/null
  meas tran td when v(out)=$vh rise=13 td=$&fset > /dev/null
  let ratio = 0
  let nd = 0
  if ta > 0 & tb > ta & tc > tb & td > tc
    let ratio = (td - ta)/(12*$per)
    let nn = floor(ratio + 0.5)
    let e2 = abs(tc - tb - 4*nn*$per)
    let e3 = abs(td - tc - 4*nn*$per)
    if e2 < 2e-12 & e3 < 0.5e-12
      let nd = nn
    end
  else
    let nbad = nbad + 1
  end
  echo "ratio_at_$mult = $&ratio"
  echo "div_at_$mult = $&nd"
  destroy all
end
echo "runs = $&nruns"
echo "failed_runs = $&nbad"
.endc
.end
