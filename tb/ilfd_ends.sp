ilfd at tt: lock range of the lowest and highest codes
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

setplot const
let nruns = 0
let nbad = 0
let f0 = 0
let fset = 3n
let lk = 0
let ratio = 0
let rlo = 0
let rhi = 0
let rin = 0
let rout = 0
let step = 0
let fin = 0
let tstop = 0
let tend = 0

foreach code 0 15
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
echo "f_free_c$code = $&fg"
destroy all

* Lock range. The input frequency, as a ratio to the free-running frequency, walks away from
* 2.0 in steps of 0.15 until the lock is lost, and the edge is then bisected four times. A run
* counts as locked when 12 output cycles take 24 input periods and the phase against inj
* moves less than 0.5 ps over the last 4 cycles.
let rlo = 0
let rhi = 0
let rin = 2.15
foreach side -1 1
  let rout = 0
  let step = 0.15*($side)
  set phase = 0
  set more = 1
  while $more > 0
    if $phase eq 0
      let ratio = rin + step
    else
      let ratio = (rin + rout)/2
    end
    let fin = ratio*f0
    let per = 1/fin
    set per = $&per
    let pw = per/2 - 15p
    alter @vsrc[pulse] = [ $vd 0 0 15p 15p $&pw $per ]
    alter @vdr[pwl] = [ 0 $vh 10p $vd ]
    let tstop = fset + 14*2.8*per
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
    let lk = 0
    if ta > 0 & tb > ta & tc > tb & td > tc
      let e2 = abs(tc - tb - 8*$per)
      let e3 = abs(td - tc - 8*$per)
      if abs((td - ta)/(24*$per) - 1) < 0.1 & e2 < 2e-12 & e3 < 0.5e-12
        let lk = 1
      end
    end
    destroy all
    if $phase eq 0
      if lk > 0
        let rin = ratio
        if abs(rin - 2) > 1.2
          echo "ilfd_ends: lock range walk stopped at ratio $&rin"
          set more = 0
        end
      else
        if abs(ratio - 2) < 0.01
          echo "ilfd_ends: no lock at twice the free-running frequency"
          let nbad = nbad + 1
          let rin = 0
          set more = 0
        else
          let rout = ratio
          set phase = 1
          let step = 0
        end
      end
    else
      if lk > 0
        let rin = ratio
      else
        let rout = ratio
      end
      let step = step + 1
      if step > 3
        set more = 0
      end
    end
  end
  if $side < 0
    let rlo = rin
    let rin = 2.0
  else
    let rhi = rin
  end
end

let flo = rlo*f0/1e9
let fhi = rhi*f0/1e9
let fmid = (flo + fhi)/2
let range = 100*(fhi - flo)/fmid
let offset = 100*(2*f0/1e9 - fmid)/fmid
let share = abs(2*f0/1e9 - fmid)/((fhi - flo)/2)
echo "lock_lo_ghz_c$code = $&flo"
echo "lock_hi_ghz_c$code = $&fhi"
echo "lock_range_pct_c$code = $&range"
echo "offset_pct_c$code = $&offset"
echo "offset_share_c$code = $&share"
end
echo "runs = $&nruns"
echo "failed_runs = $&nbad"
.endc
.end
