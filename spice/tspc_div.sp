* positive-edge TSPC flip-flop, qb is the complement of d at the last rising edge
.subckt tspc_div_dff d ck qb VDD VSS
* stage one, transparent while ck is low
Np1 x1 d VDD VDD pmos_lvt l=20n nfin=1 $ minimum, settles within half a clk period
Np2 x ck x1 VDD pmos_lvt l=20n nfin=1 $ minimum, clock load kept small
Nn1 x d VSS VSS nmos_lvt l=20n nfin=1 $ minimum
* stage two, precharged while ck is low
Np3 y ck VDD VDD pmos_lvt l=20n nfin=1 $ minimum precharge
Nn2 y x y1 VSS nmos_lvt l=20n nfin=2 $ two fins so y falls before stage three dips qb
Nn3 y1 ck VSS VSS nmos_lvt l=20n nfin=2 $ two fins, matches nn2
* stage three, holds while ck is low
Np4 qb y VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nn4 qb ck q1 VSS nmos_lvt l=40n nfin=1 $ long and weak to keep the dip on a high qb small
Nn5 q1 y VSS VSS nmos_lvt l=40n nfin=1 $ long and weak, same reason
Cw_x x VSS {0.15f*wire}
Cw_y y VSS {0.15f*wire}
* the kit's device cards give a diffusion no capacitance of its own, so a node between two
* series devices held only 0.024 fF of gate overlap and the loop deck at ff went to NaN on the
* divider's edges at a 2 ps step. every such node in this file carries 0.05 fF of diffusion
Cd_x1 x1 VSS 0.05f
Cd_y1 y1 VSS 0.05f
Cd_q1 q1 VSS 0.05f
.ends

* static positive-edge flip-flop with asynchronous clear (rst high gives q low)
.subckt tspc_div_jff d ck ckb rst q VDD VSS
* master, transparent while ck is low
Np1 d ck m1 VDD pmos_lvt l=20n nfin=1 $ minimum pass gate, 250 MHz clock
Nn1 d ckb m1 VSS nmos_lvt l=20n nfin=1 $ minimum pass gate
Np2 m2a m1 VDD VDD pmos_lvt l=20n nfin=1 $ minimum nor
Np3 m2 rst m2a VDD pmos_lvt l=20n nfin=1 $ minimum nor
Nn2 m2 m1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
Nn3 m2 rst VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
Np4 m1a m2 VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Np5 m1 ckb m1a VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Nn4 m1 ck m1b VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nn5 m1b m2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
* slave, transparent while ck is high
Np6 m2 ckb s1 VDD pmos_lvt l=20n nfin=1 $ minimum pass gate
Nn6 m2 ck s1 VSS nmos_lvt l=20n nfin=1 $ minimum pass gate
Np7 qa s1 VDD VDD pmos_lvt l=20n nfin=1 $ minimum nor, drives 2 fF at 62.5 MHz
Np8 q rst qa VDD pmos_lvt l=20n nfin=1 $ minimum nor
Nn7 q s1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
Nn8 q rst VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
Np9 s1a q VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Np10 s1 ck s1a VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Nn9 s1 ckb s1b VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nn10 s1b q VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Cw_m1 m1 VSS {0.15f*wire}
Cw_m2 m2 VSS {0.15f*wire}
Cw_s1 s1 VSS {0.15f*wire}
Cd_m1a m1a VSS 0.05f
Cd_m1b m1b VSS 0.05f
Cd_m2a m2a VSS 0.05f
Cd_qa qa VSS 0.05f
Cd_s1a s1a VSS 0.05f
Cd_s1b s1b VSS 0.05f
.ends

.subckt tspc_div_inv a y VDD VSS
Np y a VDD VDD pmos_lvt l=20n nfin=1 $ minimum, local load only
Nn y a VSS VSS nmos_lvt l=20n nfin=1 $ minimum
.ends

.subckt tspc_div_nor2 a b y VDD VSS
Np1 ya a VDD VDD pmos_lvt l=20n nfin=1 $ minimum, logic has slack at 4 GHz
Np2 y b ya VDD pmos_lvt l=20n nfin=1 $ minimum
Nn1 y a VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nn2 y b VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Cd_ya ya VSS 0.05f
.ends

.subckt tspc_div_nand3 a b c y VDD VSS
Np1 y a VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Np2 y b VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Np3 y c VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nn1 y a ya VSS nmos_lvt l=20n nfin=1 $ minimum, logic has slack at 4 GHz
Nn2 ya b yb VSS nmos_lvt l=20n nfin=1 $ minimum
Nn3 yb c VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Cd_ya ya VSS 0.05f
Cd_yb yb VSS 0.05f
.ends

* y = not((a and b) or (c and d))
.subckt tspc_div_aoi22 a b c d y VDD VSS
Np1 ya a VDD VDD pmos_lvt l=20n nfin=1 $ minimum, logic has slack at 4 GHz
Np2 ya b VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Np3 y c ya VDD pmos_lvt l=20n nfin=1 $ minimum
Np4 y d ya VDD pmos_lvt l=20n nfin=1 $ minimum
Nn1 y a yb VSS nmos_lvt l=20n nfin=1 $ minimum
Nn2 yb b VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nn3 y c yc VSS nmos_lvt l=20n nfin=1 $ minimum
Nn4 yc d VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Cd_ya ya VSS 0.05f
Cd_yb yb VSS 0.05f
Cd_yc yc VSS 0.05f
.ends

* y = not(a or b or (c and d))
.subckt tspc_div_aoi211 a b c d y VDD VSS
Np1 ya a VDD VDD pmos_lvt l=20n nfin=1 $ minimum, logic has slack at 4 GHz
Np2 yb b ya VDD pmos_lvt l=20n nfin=1 $ minimum
Np3 y c yb VDD pmos_lvt l=20n nfin=1 $ minimum
Np4 y d yb VDD pmos_lvt l=20n nfin=1 $ minimum
Nn1 y a VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nn2 y b VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nn3 y c yc VSS nmos_lvt l=20n nfin=1 $ minimum
Nn4 yc d VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Cd_ya ya VSS 0.05f
Cd_yb yb VSS 0.05f
Cd_yc yc VSS 0.05f
.ends

* y = not((a or b) and c)
.subckt tspc_div_oai21 a b c y VDD VSS
Np1 ya a VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Np2 y b ya VDD pmos_lvt l=20n nfin=1 $ minimum
Np3 y c VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nn1 y a yc VSS nmos_lvt l=20n nfin=1 $ minimum
Nn2 y b yc VSS nmos_lvt l=20n nfin=1 $ minimum
Nn3 yc c VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Cd_ya ya VSS 0.05f
Cd_yc yc VSS 0.05f
.ends

.subckt tspc_div clk n0 n1 n2 n3 sync div divq_i divq_q VDD VSS

* clock buffer
Np1 ckb clk VDD VDD pmos_lvt l=20n nfin=2 $ two fins, about 0.25 fF on the ilfd
Nn1 ckb clk VSS VSS nmos_lvt l=20n nfin=2 $ two fins, about 0.25 fF on the ilfd
Np2 ck ckb VDD VDD pmos_lvt l=20n nfin=4 $ four fins for seven flop clock inputs
Nn2 ck ckb VSS VSS nmos_lvt l=20n nfin=4 $ four fins, same load

* sync sampling
* After sync falls, div rises on the N2-th rising edge of clk, counting the first edge after
* the fall as one. This is one reference period after release. The hold is synchronous,
* so clk must run while sync is high.
Xs sync ck sb VDD VSS tspc_div_dff
Xsi sb s VDD VSS tspc_div_inv

* half-period down counter c, loaded with n[3:1]
Xc0 d0 ck c0 VDD VSS tspc_div_dff
Xc1 d1 ck c1 VDD VSS tspc_div_dff
Xc2 d2 ck c2 VDD VSS tspc_div_dff
Xc0i c0 c0b VDD VSS tspc_div_inv
Xc1i c1 c1b VDD VSS tspc_div_inv
Xc2i c2 c2b VDD VSS tspc_div_inv

* decrement
Xdec1 c1 c0b c1b c0 dec1 VDD VSS tspc_div_aoi22
Xz c0 c1 z VDD VSS tspc_div_nor2
Xzi z zb VDD VSS tspc_div_inv
Xdec2 c2 z c2b zb dec2 VDD VSS tspc_div_aoi22

* load or count, written inverted into the flops
Xm0 ld n1 ldb c0b d0 VDD VSS tspc_div_aoi22
Xm1 ld n2 ldb dec1 d1 VDD VSS tspc_div_aoi22
Xm2 ld n3 ldb dec2 d2 VDD VSS tspc_div_aoi22

* terminal count
* A half period ends at c = 0, or one clk period earlier at c = 1 when g is low. g is low in
* the low half for even n, so N2 = n + 1, and in the first high half after sync (a low),
* which takes back the clk period spent sampling sync.
Xg p a pb n0 gb VDD VSS tspc_div_aoi22
Xgi gb g VDD VSS tspc_div_inv
Xtc c2 c1 c0 g tc VDD VSS tspc_div_aoi211
Xtci tc tcb VDD VSS tspc_div_inv
Xld s tc ldb VDD VSS tspc_div_nor2
Xldi ldb ld VDD VSS tspc_div_inv

* phase p, sync holds it high
Xpn p tc pb tcb pn VDD VSS tspc_div_aoi22
Xdp s pn dp VDD VSS tspc_div_nor2
Xp dp ck p VDD VSS tspc_div_dff
Xpi p pb VDD VSS tspc_div_inv

* arm a masks the first high half after sync
Xda a pb sb da VDD VSS tspc_div_oai21
Xa da ck a VDD VSS tspc_div_dff

* div flop and output
Xddv sb a pn ddv VDD VSS tspc_div_nand3
Xdv ddv ck dvq VDD VSS tspc_div_dff
Np3 divb dvq VDD VDD pmos_lvt l=20n nfin=2 $ two fins, drives the output stage
Nn3 divb dvq VSS VSS nmos_lvt l=20n nfin=2 $ two fins, same
Np4 div divb VDD VDD pmos_lvt l=20n nfin=4 $ four fins for 4 fF of tdc, bridge and wire
Nn4 div divb VSS VSS nmos_lvt l=20n nfin=4 $ four fins, same

* johnson counter on div
* The clear is asynchronous because div stops while sync is high.
Xrb sync syncb VDD VSS tspc_div_inv
Xr syncb rst VDD VSS tspc_div_inv
Xjck divb jck VDD VSS tspc_div_inv
Xjckb jck jckb VDD VSS tspc_div_inv
Xjd divq_q jd VDD VSS tspc_div_inv
Xji jd jck jckb rst divq_i VDD VSS tspc_div_jff
Xjq divq_i jck jckb rst divq_q VDD VSS tspc_div_jff

* wire loads
Cw_ckb ckb VSS {0.15f*wire}
Cw_ck ck VSS {0.15f*wire}
Cw_sb sb VSS {0.15f*wire}
Cw_s s VSS {0.15f*wire}
Cw_c0 c0 VSS {0.15f*wire}
Cw_c1 c1 VSS {0.15f*wire}
Cw_c2 c2 VSS {0.15f*wire}
Cw_c0b c0b VSS {0.15f*wire}
Cw_c1b c1b VSS {0.15f*wire}
Cw_c2b c2b VSS {0.15f*wire}
Cw_dec1 dec1 VSS {0.15f*wire}
Cw_z z VSS {0.15f*wire}
Cw_zb zb VSS {0.15f*wire}
Cw_dec2 dec2 VSS {0.15f*wire}
Cw_d0 d0 VSS {0.15f*wire}
Cw_d1 d1 VSS {0.15f*wire}
Cw_d2 d2 VSS {0.15f*wire}
Cw_gb gb VSS {0.15f*wire}
Cw_g g VSS {0.15f*wire}
Cw_tc tc VSS {0.15f*wire}
Cw_tcb tcb VSS {0.15f*wire}
Cw_ldb ldb VSS {0.15f*wire}
Cw_ld ld VSS {0.15f*wire}
Cw_pn pn VSS {0.15f*wire}
Cw_dp dp VSS {0.15f*wire}
Cw_p p VSS {0.15f*wire}
Cw_pb pb VSS {0.15f*wire}
Cw_da da VSS {0.15f*wire}
Cw_a a VSS {0.15f*wire}
Cw_ddv ddv VSS {0.15f*wire}
Cw_dvq dvq VSS {0.15f*wire}
Cw_divb divb VSS {0.15f*wire}
Cw_syncb syncb VSS {0.15f*wire}
Cw_rst rst VSS {0.15f*wire}
Cw_jck jck VSS {0.15f*wire}
Cw_jckb jckb VSS {0.15f*wire}
Cw_jd jd VSS {0.15f*wire}
.ends
