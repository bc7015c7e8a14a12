dcc and outbuf at tt: spine duty at every code, largest and smallest step
.include ../build/corner/tt.sp
.include ../spice/dcc.sp
.include ../spice/outbuf.sp

.param code=16 pw=56.5p

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* 8 GHz clock of about 45 percent duty through two inverters
Vsrc src 0 pulse(0 {vdd} 0 10p 10p {pw-10p} 125p)
Ns1n s1 src 0 0 nmos_lvt l=20n nfin=2
Ns1p s1 src vddb vddb pmos_lvt l=20n nfin=2
Ns2n din s1 0 0 nmos_lvt l=20n nfin=4
Ns2p din s1 vddb vddb pmos_lvt l=20n nfin=4
Cs1 s1 0 {1f*wire}
Cs2 din 0 {1f*wire}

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

Xdcc din c0 c1 c2 c3 c4 dout vdd 0 dcc
Cdout dout 0 {1f*wire}
Xbuf dout spine vdd 0 outbuf

* spine load: kit BUFx16f input (2.3 fF) and 50 fF of wire
Ccell spine 0 2.3f
Cwire spine 0 50f

.options method=trap
.control
set num_threads=1
set smax = 0
set smin = 100
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  tran 0.5p 1.5n 0 1p
  meas tran r1 when v(spine)=0.35 rise=8
  meas tran f1 when v(spine)=0.35 fall=8
  meas tran r2 when v(spine)=0.35 rise=9
  let d = 100*(f1-r1)/(r2-r1)
  echo "duty_code$c = $&d"
  if $c > 0
    let st = d - $prev
    if st > $smax
      set smax = "$&st"
    end
    if st < $smin
      set smin = "$&st"
    end
  end
  set prev = "$&d"
end
echo "step_max = $smax"
echo "step_min = $smin"
.endc
.end
