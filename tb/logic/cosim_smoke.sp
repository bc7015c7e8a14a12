loop logic co-simulated through d_cosim, smoke test

* run from the folder that holds hcg_cosim.so, built with KP = 4 and KI = 1 fine codes per step
* the dither is on, so the fine codes carry the subtracted dither term. the
* expected codes are those of hcg_cosim in Icarus on the same stimulus.

* stimulus
vref ref_a 0 pulse(0 1 1n 20p 20p 1.98n 4n)
vrst rst_a 0 pwl(0 0 10.5n 0 10.52n 1)
vlow low_a 0 dc 0

* tdc taps, changed 200 ps after a rising edge of ref
* q[7:0] q[9:8] q[15:10]: 00ff from the start, 03ff (+2) at 61 ns,
* ff00 (falling edge, -8) at 69 ns, 00ff again at 73 ns
vtaplow taplow_a 0 pwl(0 1 69.2n 1 69.22n 0 73.2n 0 73.22n 1)
vtapmid tapmid_a 0 pwl(0 0 61.2n 0 61.22n 1 73.2n 1 73.22n 0)
vtaphigh taphigh_a 0 pwl(0 0 69.2n 0 69.22n 1 73.2n 1 73.22n 0)

abridge [ref_a rst_a low_a taplow_a tapmid_a taphigh_a]
+ [ref rst_n low taplow tapmid taphigh] tobits
.model tobits adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)

* d_cosim takes the msb of each vector first: din[22] down to din[0], then the
* outputs in the order of vlnggen's outputs.h, dtc_out[15] down to dtc_out[0]
* and dout[31] down to dout[0]
acosim [low low low low low
+ taphigh taphigh taphigh taphigh taphigh taphigh tapmid tapmid
+ taplow taplow taplow taplow taplow taplow taplow taplow
+ rst_n ref]
+ [spare5 spare4 spare3 spare2 spare1 spare0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ lock chop detrst cmpclk dcc4 dcc3 dcc2 dcc1 dcc0 dco_en sync n3 n2 n1 n0
+ ilfd3 ilfd2 ilfd1 ilfd0 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] logic
.model logic d_cosim(simulation="./hcg_cosim.so" delay=10p)

* readback
abits [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_en lock]
+ [f7 f6 f5 f4 f3 f2 f1 f0 dco_en_a lock_a] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
bfine fine_a 0 v=128*v(f7)+64*v(f6)+32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0)

* dtc code lines with the edges the dtc's code inputs take
acode [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 spare5 spare4 spare3 spare2 spare1 spare0]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 s5 s4 s3 s2 s1 s0] codeline
.model codeline dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)
bcode code_a 0 v=(512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/0.7
bspare spare_a 0 v=(32*v(s5)+16*v(s4)+8*v(s3)+4*v(s2)+2*v(s1)+v(s0))/0.7

.control
set num_threads=1
tran 10p 80n

meas tran dco_en_reset find v(dco_en_a) at=12n
meas tran dco_en_run find v(dco_en_a) at=20n
meas tran fine_start find v(fine_a) at=60n
meas tran fine_edge find v(fine_a) at=64.9n
meas tran fine_step find v(fine_a) at=65.5n
meas tran fine_next find v(fine_a) at=69.5n
meas tran fine_falling find v(fine_a) at=73.5n
meas tran fine_zero find v(fine_a) at=77.5n
meas tran lock_flag find v(lock_a) at=77.5n
meas tran code_reset find v(code_a) at=12n
meas tran code_first find v(code_a) at=30n
meas tran code_second find v(code_a) at=34n
meas tran code_third find v(code_a) at=38n
meas tran code_fourth find v(code_a) at=42n
meas tran code_late find v(code_a) at=66n
meas tran code_rise trig v(c0) val=0.07 rise=1 targ v(c0) val=0.63 rise=1
meas tran spare_max max v(spare_a) from=0 to=80n

* dco_en, fine codes at the sample points, lock flag, dtc codes of the first
* dithered edges, the code line's 10-90 % edge under 30 ps, and the spare bits
* a measure that found nothing leaves -1, which fails
let expected = vector(17)
let measured = vector(17) * 0 - 1
let expected[0] = 0
let measured[0] = dco_en_reset
let expected[1] = 1
let measured[1] = dco_en_run
let expected[2] = 125
let measured[2] = fine_start
let expected[3] = 124
let measured[3] = fine_edge
let expected[4] = 117
let measured[4] = fine_step
let expected[5] = 114
let measured[5] = fine_next
let expected[6] = 162
let measured[6] = fine_falling
let expected[7] = 129
let measured[7] = fine_zero
let expected[8] = 0
let measured[8] = lock_flag
let expected[9] = 279
let measured[9] = code_reset
let expected[10] = 290
let measured[10] = code_first
let expected[11] = 278
let measured[11] = code_second
let expected[12] = 289
let measured[12] = code_third
let expected[13] = 290
let measured[13] = code_fourth
let expected[14] = 273
let measured[14] = code_late
let edge_short = 0
if code_rise < 30e-12
  let edge_short = 1
end
let expected[15] = 1
let measured[15] = edge_short
let expected[16] = 0
let measured[16] = spare_max

set names = ( dco_en_reset dco_en_run fine_start fine_edge fine_step fine_next fine_falling fine_zero lock_flag code_reset code_first code_second code_third code_fourth code_late code_edge_under_30ps spare_max )
let passed = 0
let failed = 0
let k = 0
while k < 17
  let got = measured[k]
  let want = expected[k]
  let slot = k + 1
  if abs(got - want) < 0.01
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL $names[$&slot] reads $&got, expected $&want"
  end
  let k = k + 1
end
echo "$&passed passed, $&failed failed"
quit
.endc

.end
