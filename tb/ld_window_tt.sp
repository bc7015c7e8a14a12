lock window at tt

.include ../build/corner/tt.sp
.include ../spice/ld_window.sp

* the direct operating point fails on the latches, so go straight to source stepping
.options method=trap gminsteps=-1
.csparam supply={vdd}
.param dref=0

VDD vdd 0 {vdd}
Vwin vdd_win 0 {vdd}

* tap8 as from the tdc's tap buffer
Vtap tap_src 0 pulse(0 {vdd} 100p 10p 10p 1.99n 4n)
Ntd1n td1 tap_src 0 0 nmos_lvt l=20n nfin=1
Ntd1p td1 tap_src vdd vdd pmos_lvt l=20n nfin=1
Ntd2n tap8 td1 0 0 nmos_lvt l=20n nfin=2
Ntd2p tap8 td1 vdd vdd pmos_lvt l=20n nfin=2
Cw_tap8 tap8 0 {1f*wire}

* ref as from the reference buffer, with the tdc samplers and the bridge as load
Vref ref_src 0 pulse(0 {vdd} {100p+dref} 10p 10p 1.99n 4n)
Nrd1n rd1 ref_src 0 0 nmos_rvt l=20n nfin=4
Nrd1p rd1 ref_src vdd vdd pmos_rvt l=20n nfin=4
Nrd2n ref rd1 0 0 nmos_rvt l=20n nfin=12
Nrd2p ref rd1 vdd vdd pmos_rvt l=20n nfin=12
Cw_ref ref 0 {1f*wire}
Cl_ref ref 0 {6.3f*cscale}

Xwin ref tap8 in1 in2 vdd_win 0 ld_window
Cl_in1 in1 0 {1f*wire+1f*cscale}
Cl_in2 in2 0 {1f*wire+1f*cscale}

.control
set num_threads=1
let vh = supply/2

* reference delays for the sweep, then bisection of the four window edges
* jobs 0 and 1 are the early and late edges of in1, 2 and 3 those of in2
let nsweep = 36
let dsweep = vector(nsweep)*4e-12 - 84e-12
let osweep = vector(nsweep)*0
let w1sweep = vector(nsweep)*0
let w2sweep = vector(nsweep)*0
let njob = 4
let nbis = 4
let dlo = vector(njob)*0
let dhi = vector(njob)*0
let olo = vector(njob)*0
let ohi = vector(njob)*0
let total = nsweep + njob*nbis

* loop state, kept in the const plot so that it survives each transient
let it = 0
let job = 0
let step = 0
let d = 0
let i = 0
let u = 0
let ua = 0
let ub = 0
let found = 0
let tend = 0
let offset = 0
let b1 = 0
let b2 = 0
let failed = 0

while it < total
  if it < nsweep
    let d = dsweep[it]
  else
    let job = floor((it - nsweep)/nbis)
    let step = it - nsweep - job*nbis
    if step = 0
      let found = 0
      let i = 0
      while i < nsweep - 1
        let ua = (job eq 0)*w1sweep[i] + (job eq 1)*(1-w1sweep[i]) + (job eq 2)*w2sweep[i] + (job eq 3)*(1-w2sweep[i])
        let ub = (job eq 0)*w1sweep[i+1] + (job eq 1)*(1-w1sweep[i+1]) + (job eq 2)*w2sweep[i+1] + (job eq 3)*(1-w2sweep[i+1])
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
  let tend = 0.3e-9 + d
  tran 0.5p $&tend 0 1p
  let tt8 = 0
  let tref = 0
  meas tran tt8 when v(tap8)=$&vh rise=1
  meas tran tref when v(ref)=$&vh rise=1
  let failed = failed + (tt8 eq 0) + (tref eq 0)
  let offset = tref - tt8
  let tq = tref + 0.15e-9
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
    let w1sweep[it] = b1
    let w2sweep[it] = b2
  else
    let u = (job eq 0)*b1 + (job eq 1)*(1-b1) + (job eq 2)*b2 + (job eq 3)*(1-b2)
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
setplot const

echo window, offset of ref after tap8 at the ports in ps, in1, in2
let i = 0
while i < nsweep
  let o = osweep[i]*1e12
  let a = w1sweep[i]
  let b = w2sweep[i]
  echo $&o $&a $&b
  let i = i + 1
end

* edges as ref after tap8, in1 is high from in1_from_ps to in1_to_ps
let edge = (olo + ohi)/2*1e12
let in1_from_ps = edge[0]
let in1_to_ps = edge[1]
let in2_from_ps = edge[2]
let in2_to_ps = edge[3]
let dt_ps = (edge[1] - edge[0])/2
let dt2_ps = (edge[3] - edge[2])/2
let centre_ps = (edge[0] + edge[1])/2
let span = abs(ohi - olo)
let bracket_max_ps = vecmax(span)*1e12
print in1_from_ps in1_to_ps in2_from_ps in2_to_ps dt_ps dt2_ps centre_ps bracket_max_ps failed
.endc

.end
