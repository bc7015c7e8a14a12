tdc with the lock window and the reference buffer at tt

.include ../build/corner/tt.sp
.include ../spice/refbuf.sp
.include ../spice/tdc.sp
.include ../spice/ld_window.sp

* the direct operating point fails on the latches, so go straight to source stepping
.options method=trap gminsteps=-1
.csparam supply={vdd}
.csparam wire_scale={wire}
.param dref=0 start_low=0 start_high={vdd}

* supplies, one per block for power
VDD vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vwin vdd_win 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* start as from the divider's output stage
Vstart start_src 0 pulse({start_low} {start_high} 100p 20p 20p 1.98n 4n)
Nsd1n sd1 start_src 0 0 nmos_lvt l=20n nfin=2
Nsd1p sd1 start_src vdd vdd pmos_lvt l=20n nfin=2
Nsd2n sd2 sd1 0 0 nmos_lvt l=20n nfin=2
Nsd2p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=2
Vmeas_start sd2 start 0
Cw_start start 0 {1f*wire}

* reference with 30 ps edges at ref_in
Vref ref_src 0 pulse(0 {vdd} {100p+dref} 30p 30p 1.97n 4n)
Nrd1n rd1 ref_src 0 0 nmos_rvt l=20n nfin=1
Nrd1p rd1 ref_src vdd vdd pmos_rvt l=20n nfin=1
Nrd2n rd2 rd1 0 0 nmos_rvt l=20n nfin=1
Nrd2p rd2 rd1 vdd vdd pmos_rvt l=20n nfin=1
Vmeas_ref_in rd2 ref_in 0
Cw_ref_in ref_in 0 {1f*wire}

* blocks as wired in the loop
Xbuf ref_in ref vdd_buf 0 refbuf
Vmeas_stop ref stop 0
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 vdd_tdc 0 tdc
Xwin ref tap8 in1 in2 vdd_win 0 ld_window

* wires between blocks and the logic's bridge inputs
Cw_ref ref 0 {1f*wire}
Cb_ref ref 0 {1f*cscale}
Cw_tap8 tap8 0 {1f*wire}
Cl_q0 q0 0 {1f*wire+1f*cscale}
Cl_q1 q1 0 {1f*wire+1f*cscale}
Cl_q2 q2 0 {1f*wire+1f*cscale}
Cl_q3 q3 0 {1f*wire+1f*cscale}
Cl_q4 q4 0 {1f*wire+1f*cscale}
Cl_q5 q5 0 {1f*wire+1f*cscale}
Cl_q6 q6 0 {1f*wire+1f*cscale}
Cl_q7 q7 0 {1f*wire+1f*cscale}
Cl_q8 q8 0 {1f*wire+1f*cscale}
Cl_q9 q9 0 {1f*wire+1f*cscale}
Cl_q10 q10 0 {1f*wire+1f*cscale}
Cl_q11 q11 0 {1f*wire+1f*cscale}
Cl_q12 q12 0 {1f*wire+1f*cscale}
Cl_q13 q13 0 {1f*wire+1f*cscale}
Cl_q14 q14 0 {1f*wire+1f*cscale}
Cl_q15 q15 0 {1f*wire+1f*cscale}
Cl_in1 in1 0 {1f*wire+1f*cscale}
Cl_in2 in2 0 {1f*wire+1f*cscale}

* latch states at the operating point, which otherwise settles at the metastable point
.ic v(xtdc.xs0.lq)=0 v(xtdc.xs1.lq)=0 v(xtdc.xs2.lq)=0 v(xtdc.xs3.lq)=0
.ic v(xtdc.xs4.lq)=0 v(xtdc.xs5.lq)=0 v(xtdc.xs6.lq)=0 v(xtdc.xs7.lq)=0
.ic v(xtdc.xs8.lq)=0 v(xtdc.xs9.lq)=0 v(xtdc.xs10.lq)=0 v(xtdc.xs11.lq)=0
.ic v(xtdc.xs12.lq)=0 v(xtdc.xs13.lq)=0 v(xtdc.xs14.lq)=0 v(xtdc.xs15.lq)=0

.control
set num_threads=1
let vh = supply/2
let vl = supply/10
let vu = supply*0.9

* reference delays for the sweep, then bisection of each threshold and window edge
* jobs 0 to 15 are the thresholds of readings 1 to 16, 16 to 19 the in1 and in2 edges
let nsweep = 41
let dsweep = vector(nsweep)*4e-12 - 72e-12
let osweep = vector(nsweep)*0
let rsweep = vector(nsweep)*0
let w1sweep = vector(nsweep)*0
let w2sweep = vector(nsweep)*0
let jobs = vector(20)
let nbis = 3
let dlo = vector(20)*0
let dhi = vector(20)*0
let olo = vector(20)*0
let ohi = vector(20)*0
let total = nsweep + length(jobs)*nbis

* loop state, kept in the const plot so that it survives each transient
let it = 0
let job = 0
let step = 0
let d = 0
let i = 0
let k = 0
let u = 0
let ua = 0
let ub = 0
let found = 0
let offset = 0
let reading = 0
let last = 0
let b1 = 0
let b2 = 0
let tend = 0
let bubbles = 0
let failed = 0

* figures, also in the const plot
let d8 = 0
let pattern = vector(16)*0
let falling_edge_ones = 0
let falling_edge_ones_low = 0
let hold_misses = 0
let power_tdc_uw = 0
let power_window_uw = 0
let power_tdc_window_uw = 0
let power_refbuf_uw = 0
let cin_start_ff = 0
let cin_stop_ff = 0
let cin_ref_in_ff = 0
let refbuf_delay_rise_ps = 0
let refbuf_delay_fall_ps = 0
let ref_edge_rise_ps = 0
let ref_edge_fall_ps = 0
let ref_in_edge_rise_ps = 0

while it < total
  if it < nsweep
    let d = dsweep[it]
  else
    let job = jobs[floor((it - nsweep)/nbis)]
    let step = it - nsweep - floor((it - nsweep)/nbis)*nbis
    if step = 0
      let found = 0
      let i = 0
      while i < nsweep - 1
        let ua = (job lt 16)*(rsweep[i] ge job+1) + (job eq 16)*w1sweep[i] + (job eq 17)*(1-w1sweep[i]) + (job eq 18)*w2sweep[i] + (job eq 19)*(1-w2sweep[i])
        let ub = (job lt 16)*(rsweep[i+1] ge job+1) + (job eq 16)*w1sweep[i+1] + (job eq 17)*(1-w1sweep[i+1]) + (job eq 18)*w2sweep[i+1] + (job eq 19)*(1-w2sweep[i+1])
        if ua = 0
          if ub = 1
            let dlo[job] = dsweep[i]
            let dhi[job] = dsweep[i+1]
            let olo[job] = osweep[i]
            let ohi[job] = osweep[i+1]
            let found = 1
          end
        end
        let i = i + 1
      end
      let failed = failed + 1 - found
    end
    let d = (dlo[job] + dhi[job])/2
  end

  * one reference edge
  alterparam dref = $&d
  reset
  let tend = 0.33e-9 + d
  tran 0.5p $&tend 0 1p
  let tst = 0
  let tsp = 0
  meas tran tst when v(start)=$&vh rise=1
  meas tran tsp when v(stop)=$&vh rise=1
  let failed = failed + (tst eq 0) + (tsp eq 0)
  let offset = tsp - tst
  let tq = tsp + 0.15e-9
  let reading = 0
  let last = 1
  let k = 0
  while k < 16
    let qk = -1
    meas tran qk find v(q{$&k}) at=$&tq
    let failed = failed + (qk lt -0.5)
    let bubbles = bubbles + (qk gt vh)*(1 - last)
    let last = qk gt vh
    let reading = reading + last
    let k = k + 1
  end
  let w1 = -1
  let w2 = -1
  meas tran w1 find v(in1) at=$&tq
  meas tran w2 find v(in2) at=$&tq
  let failed = failed + (w1 lt -0.5) + (w2 lt -0.5)
  let b1 = w1 gt vh
  let b2 = w2 gt vh

  * record the point or move the bracket
  if it < nsweep
    let osweep[it] = offset
    let rsweep[it] = reading
    let w1sweep[it] = b1
    let w2sweep[it] = b2
  else
    let u = (job lt 16)*(reading ge job+1) + (job eq 16)*b1 + (job eq 17)*(1-b1) + (job eq 18)*b2 + (job eq 19)*(1-b2)
    if u = 1
      let dhi[job] = d
      let ohi[job] = offset
    else
      let dlo[job] = d
      let olo[job] = offset
    end
  end
  let it = it + 1
end

* start's falling edge in the line, at the set point's delay
let d8 = (dlo[7] + dhi[7] + dlo[8] + dhi[8])/4
alterparam start_low = $&supply
alterparam start_high = 0
alterparam dref = $&d8
reset
let tend = 0.33e-9 + d8
tran 0.5p $&tend 0 1p
let tsp = 0
meas tran tsp when v(stop)=$&vh rise=1
let failed = failed + (tsp eq 0)
let tq = tsp + 0.15e-9
let k = 0
while k < 16
  let qk = -1
  meas tran qk find v(q{$&k}) at=$&tq
  let failed = failed + (qk lt -0.5)
  let pattern[k] = qk gt vh
  let k = k + 1
end
let falling_edge_ones = mean(pattern)*16
let falling_edge_ones_low = mean(pattern[0,7])*8

* one period at the set point for power, hold time and input loads
alterparam start_low = 0
alterparam start_high = $&supply
reset
let tend = 4.35e-9 + d8
tran 0.5p $&tend 0 1p
let tst = 0
let tsp = 0
let tstf = 0
let tspf = 0
let tin = 0
let tinf = 0
meas tran tst when v(start)=$&vh rise=1
meas tran tstf when v(start)=$&vh fall=1
meas tran tsp when v(stop)=$&vh rise=1
meas tran tspf when v(stop)=$&vh fall=1
meas tran tin when v(ref_in)=$&vh rise=1
meas tran tinf when v(ref_in)=$&vh fall=1
let failed = failed + (tst eq 0) + (tstf eq 0) + (tsp eq 0) + (tspf eq 0) + (tin eq 0) + (tinf eq 0)

* q, in1 and in2 must hold from just after the rising edge to just before the next one
let ta = tsp + 0.15e-9
let tb = tsp + 2e-9
let tc = tsp + 3.95e-9
let k = 0
while k < 18
  let va = -1
  let vb = -1
  let vc = -1
  if k < 16
    meas tran va find v(q{$&k}) at=$&ta
    meas tran vb find v(q{$&k}) at=$&tb
    meas tran vc find v(q{$&k}) at=$&tc
  end
  if k = 16
    meas tran va find v(in1) at=$&ta
    meas tran vb find v(in1) at=$&tb
    meas tran vc find v(in1) at=$&tc
  end
  if k = 17
    meas tran va find v(in2) at=$&ta
    meas tran vb find v(in2) at=$&tb
    meas tran vc find v(in2) at=$&tc
  end
  let failed = failed + (va lt -0.5) + (vb lt -0.5) + (vc lt -0.5)
  let hold_misses = hold_misses + (abs(va - vb) gt vh) + (abs(va - vc) gt vh)
  let k = k + 1
end

* supply power over one reference period
let t0 = tst - 50e-12
let t1 = t0 + 4e-9
meas tran itdc avg i(vtdc) from=$&t0 to=$&t1
meas tran iwin avg i(vwin) from=$&t0 to=$&t1
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
let power_tdc_uw = -itdc*supply*1e6
let power_window_uw = -iwin*supply*1e6
let power_refbuf_uw = -ibuf*supply*1e6
let power_tdc_window_uw = power_tdc_uw + power_window_uw

* input charge over each edge, less the wire on the port
let ta = tst - 40e-12
let tb = tst + 100e-12
meas tran qs_r integ i(vmeas_start) from=$&ta to=$&tb
let ta = tstf - 40e-12
let tb = tstf + 100e-12
meas tran qs_f integ i(vmeas_start) from=$&ta to=$&tb
let ta = tsp - 40e-12
let tb = tsp + 100e-12
meas tran qp_r integ i(vmeas_stop) from=$&ta to=$&tb
let ta = tspf - 40e-12
let tb = tspf + 100e-12
meas tran qp_f integ i(vmeas_stop) from=$&ta to=$&tb
let ta = tin - 40e-12
let tb = tin + 100e-12
meas tran qi_r integ i(vmeas_ref_in) from=$&ta to=$&tb
let ta = tinf - 40e-12
let tb = tinf + 100e-12
meas tran qi_f integ i(vmeas_ref_in) from=$&ta to=$&tb
let cin_start_ff = (qs_r - qs_f)/(2*supply)*1e15 - wire_scale
let cin_stop_ff = (qp_r - qp_f)/(2*supply)*1e15
let cin_ref_in_ff = (qi_r - qi_f)/(2*supply)*1e15 - wire_scale

* reference buffer timing at its load
let rb_r = 0
let rb_f = 0
let ri_r = 0
meas tran rb_r trig v(ref) val=$&vl rise=1 targ v(ref) val=$&vu rise=1
meas tran rb_f trig v(ref) val=$&vu fall=1 targ v(ref) val=$&vl fall=1
meas tran ri_r trig v(ref_in) val=$&vl rise=1 targ v(ref_in) val=$&vu rise=1
let failed = failed + (rb_r eq 0) + (rb_f eq 0) + (ri_r eq 0)
let refbuf_delay_rise_ps = (tsp - tin)*1e12
let refbuf_delay_fall_ps = (tspf - tinf)*1e12
let ref_edge_rise_ps = rb_r*1e12
let ref_edge_fall_ps = rb_f*1e12
let ref_in_edge_rise_ps = ri_r*1e12
setplot const

* transfer
echo transfer, offset of stop after start at the ports in ps, reading, in1, in2
let i = 0
while i < nsweep
  let o = osweep[i]*1e12
  let r = rsweep[i]
  let a = w1sweep[i]
  let b = w2sweep[i]
  echo $&o $&r $&a $&b
  let i = i + 1
end
echo falling start edge at the set point, q0 to q15: $&pattern

* thresholds, step error and window edges
let edge = (olo + ohi)/2
let thr = edge[0,15]
let tap_mean_ps = (thr[15] - thr[0])/15*1e12
let steps = thr[1,15] - thr[0,14]
let dnl = steps/(tap_mean_ps*1e-12) - 1
let dnl_max_taps = vecmax(abs(dnl))
let offset_at_8_ps = (thr[7] + thr[8])/2*1e12
let in1_low_ps = edge[16]*1e12 - offset_at_8_ps
let in1_high_ps = edge[17]*1e12 - offset_at_8_ps
let in2_low_ps = edge[18]*1e12 - offset_at_8_ps
let in2_high_ps = edge[19]*1e12 - offset_at_8_ps
let span = abs(ohi - olo)
let bracket_max_ps = vecmax(span)*1e12
let k = 0
while k < 16
  let tk = thr[k]*1e12
  let kk = k + 1
  echo threshold_ps_$&kk = $&tk
  let k = k + 1
end
print tap_mean_ps dnl_max_taps offset_at_8_ps
print in1_low_ps in1_high_ps in2_low_ps in2_high_ps bracket_max_ps bubbles
print falling_edge_ones falling_edge_ones_low hold_misses
print power_tdc_uw power_window_uw power_tdc_window_uw power_refbuf_uw
print cin_start_ff cin_stop_ff cin_ref_in_ff
print refbuf_delay_rise_ps refbuf_delay_fall_ps ref_edge_rise_ps ref_edge_fall_ps ref_in_edge_rise_ps
print failed
.endc

.end
