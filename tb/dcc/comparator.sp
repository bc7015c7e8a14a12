strongarm: input offset and hysteresis from a slow differential ramp, decision delay, power
.include corner.sp
.include ../../spice/strongarm.sp

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* comparator clock, 250 MHz through two inverters
Vck ckr 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
Nc1n ck1 ckr 0 0 nmos_lvt l=20n nfin=2
Nc1p ck1 ckr vddb vddb pmos_lvt l=20n nfin=2
Nc2n ck ck1 0 0 nmos_lvt l=20n nfin=2
Nc2p ck ck1 vddb vddb pmos_lvt l=20n nfin=2
Cck1 ck1 0 {1f*wire}
Cck ck 0 {1f*wire}

* inputs: the detector's last pole, 36 k onto 3 fF
* inp steps -1 mV then +1 mV for the delay, then ramps 0.5 mV up and back down for the offset
Vip vip 0 pwl(0 {0.35-1m} 10n {0.35-1m} 10.1n {0.35+1m} 40n {0.35+1m} 40.1n {0.35-0.25m} 60n {0.35-0.25m} 260n {0.35+0.25m} 460n {0.35-0.25m})
Vin vin 0 0.35
Rip vip inp {36k*rscale}
Rin vin inn {36k*rscale}
Cip inp 0 {3f*cscale}
Cin inn 0 {3f*cscale}

X1 ck inp inn q vdd 0 strongarm
Cq q 0 2f

.options method=trap chgtol=1e-17
.control
set num_threads=1
tran 1p 460n 0 2p
let vd = v(inp)-v(inn)

* decision delay at 1 mV, from the clock edge to the latch node buffer
meas tran comparator_delay trig v(ck) val=0.35 rise=8 targ v(x1.sp) val=0.35 rise=1 td=30n

* offset and hysteresis, input read 1 ns before the deciding clock edge
meas tran tup when v(q)=0.35 rise=1 td=60n
meas tran tdn when v(q)=0.35 fall=1 td=260n
let tup1 = tup-1n
let tdn1 = tdn-1n
meas tran vup find vd at=$&tup1
meas tran vdn find vd at=$&tdn1
let comparator_offset = (vup+vdn)/2
let comparator_hysteresis = vup-vdn
print comparator_offset comparator_hysteresis
let comparator_resolution = 0.5m/50
print comparator_resolution

meas tran comparator_current avg i(VDD) from=60n to=460n
let comparator_power = -comparator_current*0.7
print comparator_power
.endc
.end
