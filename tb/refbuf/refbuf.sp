reference buffer

.include corner.sp
.include ../../spice/varactor.sp
.include ../../spice/refbuf.sp
.include ../../spice/tdc.sp
.include ../../spice/ld_window.sp

* the direct operating point fails on the latches, so go straight to source stepping
.options method=trap gminsteps=-1
.csparam supply={vdd}
.csparam wire_scale={wire}

VDD vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* reference with 30 ps edges at ref_in
Vref ref_src 0 pulse(0 {vdd} 100p 30p 30p 1.97n 4n)
Nrd1n rd1 ref_src 0 0 nmos_rvt l=20n nfin=1
Nrd1p rd1 ref_src vdd vdd pmos_rvt l=20n nfin=1
Nrd2n rd2 rd1 0 0 nmos_rvt l=20n nfin=1
Nrd2p rd2 rd1 vdd vdd pmos_rvt l=20n nfin=1
Vmeas_ref_in rd2 ref_in 0
Cw_ref_in ref_in 0 {1f*wire}

Xbuf ref_in ref vdd_buf 0 refbuf

* loads: the tdc samplers, the lock window and the logic's bridge
Cw_ref ref 0 {1f*wire}
Cb_ref ref 0 {1f*cscale}
Xtdc 0 ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 vdd 0 tdc
Xwin ref 0 in1 in2 vdd 0 ld_window

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.ic v(xwin.qa1)=0 v(xwin.qb1)=0 v(xwin.qa2)=0 v(xwin.qb2)=0

.control
set num_threads=1
tran 0.5p 4.3n 0 2p
let vh = supply/2
let vl = supply/10
let vu = supply*0.9
meas tran tin_r when v(ref_in)=$&vh rise=1
meas tran tin_f when v(ref_in)=$&vh fall=1
meas tran tout_r when v(ref)=$&vh rise=1
meas tran tout_f when v(ref)=$&vh fall=1
meas tran rin_r trig v(ref_in) val=$&vl rise=1 targ v(ref_in) val=$&vu rise=1
meas tran rin_f trig v(ref_in) val=$&vu fall=1 targ v(ref_in) val=$&vl fall=1
meas tran rout_r trig v(ref) val=$&vl rise=1 targ v(ref) val=$&vu rise=1
meas tran rout_f trig v(ref) val=$&vu fall=1 targ v(ref) val=$&vl fall=1
let t0 = tin_r - 50e-12
let t1 = t0 + 4e-9
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
let ta = tin_r - 50e-12
let tb = tin_r + 100e-12
meas tran qin_r integ i(vmeas_ref_in) from=$&ta to=$&tb
let ta = tin_f - 50e-12
let tb = tin_f + 100e-12
meas tran qin_f integ i(vmeas_ref_in) from=$&ta to=$&tb
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let edge_in_rise_ps = rin_r*1e12
let edge_in_fall_ps = rin_f*1e12
let edge_ref_rise_ps = rout_r*1e12
let edge_ref_fall_ps = rout_f*1e12
let power_uw = -ibuf*supply*1e6
let cin_ref_in_ff = (qin_r - qin_f)/(2*supply)*1e15 - wire_scale
print delay_rise_ps delay_fall_ps edge_in_rise_ps edge_in_fall_ps edge_ref_rise_ps edge_ref_fall_ps power_uw cin_ref_in_ff
.endc

.end
