tdc sampler at tt: threshold after a decision of 0 and after a decision of 1, three latch couplings
.include ../build/corner/tt.sp
.include ../spice/tdc.sp

* the former sampler, set devices straight on om and op
.subckt sa_direct clk inp inn q VDD VSS
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=2 $ as tdc_sa
Nip xp inp tail VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nin xn inn tail VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nlp om op xp VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nln op om xn VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Npp om op VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Npn op om VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nrp om clk VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nrn op clk VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nsp q om VDD VDD pmos_lvt l=20n nfin=2 $ the former set device, gate on om
Nsn qb op VDD VDD pmos_lvt l=20n nfin=2 $ the former set device, gate on op
Nkn1 q qb VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nkp1 q qb VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nkn2 qb q VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nkp2 qb q VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Cw_tail tail VSS {0.15f*wire}
Cw_xp xp VSS {0.15f*wire}
Cw_xn xn VSS {0.15f*wire}
Cw_om om VSS {0.15f*wire}
Cw_op op VSS {0.15f*wire}
Cw_qb qb VSS {0.15f*wire}
.ends

* inverters of equal lvt devices in front of the set devices
.subckt sa_equal clk inp inn q VDD VSS
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=2 $ as tdc_sa
Nip xp inp tail VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nin xn inn tail VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nlp om op xp VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nln op om xn VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Npp om op VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Npn op om VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nrp om clk VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nrn op clk VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nbn1 sm om VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nbp1 sm om VDD VDD pmos_lvt l=20n nfin=1 $ lvt, the switching point near half the supply
Nbn2 sp op VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nbp2 sp op VDD VDD pmos_lvt l=20n nfin=1 $ as nbp1
Nsp qb sm VSS VSS nmos_lvt l=20n nfin=2 $ as tdc_sa
Nsn q sp VSS VSS nmos_lvt l=20n nfin=2 $ as tdc_sa
Nkn1 q qb VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nkp1 q qb VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Nkn2 qb q VSS VSS nmos_lvt l=20n nfin=1 $ as tdc_sa
Nkp2 qb q VDD VDD pmos_lvt l=20n nfin=1 $ as tdc_sa
Cw_tail tail VSS {0.15f*wire}
Cw_xp xp VSS {0.15f*wire}
Cw_xn xn VSS {0.15f*wire}
Cw_om om VSS {0.15f*wire}
Cw_op op VSS {0.15f*wire}
Cw_sm sm VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
Cw_qb qb VSS {0.15f*wire}
.ends

Vdd vdd 0 {vdd}

* sampling clock, 1 GHz through two inverters like ref after refbuf
Vck ckr 0 pulse(0 {vdd} 0.5n 15p 15p 485p 1n)
Nc1n ck1 ckr 0 0 nmos_lvt l=20n nfin=4
Nc1p ck1 ckr vdd vdd pmos_lvt l=20n nfin=4
Nc2n ck ck1 0 0 nmos_lvt l=20n nfin=8
Nc2p ck ck1 vdd vdd pmos_lvt l=20n nfin=8
Cck ck 0 {2f*wire}

* every odd clock edge is a probe: the inputs cross 20 ps after the clock source's edge on the
* first probe and 0.1 ps later on each next one. every even edge sets the previous decision,
* 0 with the inputs left low, 1 with a pulse held across the edge
Vpr pr 0 pulse(0 {vdd} {1.5075n+20p-5p} 10p 10p 480p {2n+0.1p})
Vst st 0 pulse(0 {vdd} 0.3n 10p 10p 480p 2n)
B0p in0p 0 v = v(pr)
B0n in0n 0 v = {vdd} - v(pr)
B1p in1p 0 v = v(pr) + v(st)
B1n in1n 0 v = {vdd} - v(pr) - v(st)

Xd0 ck in0p in0n qd0 vdd 0 sa_direct
Xd1 ck in1p in1n qd1 vdd 0 sa_direct
Xe0 ck in0p in0n qe0 vdd 0 sa_equal
Xe1 ck in1p in1n qe1 vdd 0 sa_equal
Xm0 ck in0p in0n qm0 vdd 0 tdc_sa
Xm1 ck in1p in1n qm1 vdd 0 tdc_sa
Cqd0 qd0 0 {1f*wire}
Cqd1 qd1 0 {1f*wire}
Cqe0 qe0 0 {1f*wire}
Cqe1 qe1 0 {1f*wire}
Cqm0 qm0 0 {1f*wire}
Cqm1 qm1 0 {1f*wire}

.options method=trap chgtol=1e-17
.control
set num_threads=1
tran 1p 161n 0 2p uic

* each probe's decision is read 400 ps after its edge, on a 1 ps grid, because q can dip for a few tens of
* picoseconds while a sampler hangs near its threshold. with the decisions ones first and then
* zeros, the count of ones places the threshold, and the count of changes must be exactly one
linearize v(qd0) v(qd1) v(qe0) v(qe1) v(qm0) v(qm1)
let ones = vector(6) * 0
let changes = vector(6) * 0
let before = vector(6) * 0 + 1
let m = 0
repeat 80
  let at = floor((1.9075n + 2n * m) / 1p)
  let now = vector(6) * 0
  let now[0] = floor(v(qd0)[at] / 0.7 + 0.5)
  let now[1] = floor(v(qd1)[at] / 0.7 + 0.5)
  let now[2] = floor(v(qe0)[at] / 0.7 + 0.5)
  let now[3] = floor(v(qe1)[at] / 0.7 + 0.5)
  let now[4] = floor(v(qm0)[at] / 0.7 + 0.5)
  let now[5] = floor(v(qm1)[at] / 0.7 + 0.5)
  let ones = ones + now
  let changes = changes + abs(now - before)
  let before = now
  let m = m + 1
end
let changes_least = vecmin(changes)
let changes_most = vecmax(changes)
print changes_least changes_most
let threshold = 20 + 0.1 * ones - 0.05
let after0_direct = threshold[0]
let after1_direct = threshold[1]
let after0_equal = threshold[2]
let after1_equal = threshold[3]
let after0_mended = threshold[4]
let after1_mended = threshold[5]
print after0_direct after1_direct after0_equal after1_equal after0_mended after1_mended
let history_direct_ps = after1_direct - after0_direct
let history_equal_ps = after1_equal - after0_equal
let history_mended_ps = after1_mended - after0_mended
print history_direct_ps history_equal_ps history_mended_ps
.endc
.end
