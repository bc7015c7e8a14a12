* tdc: 16-tap pseudo-differential inverter line started by div, sampled by ref

* line stage loaded by the shared varactor unit, gate on the tap and line on VSS as the
* fine bank's unit has its gate on the ring, so the tap step tracks the fine step. the
* stage is eight fins wide, because a narrow stage's own gates and wire would set most of
* the 6 ps; at eight fins about half of the step comes from the units
.subckt tdc_stage a y VDD VSS units=15
Nn y a VSS VSS nmos_lvt l=20n nfin=8 $ wide, so the units outweigh the stage's own load
Np y a VDD VDD pmos_lvt l=20n nfin=8 $ matches the nmos drive
Xv y VSS VSS varactor nfin={units} $ count sets the 6 ps tap
.ends

* back-to-back pair that holds the two lines complementary
.subckt tdc_couple x y VDD VSS
Nn1 y x VSS VSS nmos_lvt l=20n nfin=2 $ a quarter of the line drive, aligns without stalling the edge
Np1 y x VDD VDD pmos_lvt l=20n nfin=2 $ a quarter of the line drive
Nn2 x y VSS VSS nmos_lvt l=20n nfin=2 $ a quarter of the line drive
Np2 x y VDD VDD pmos_lvt l=20n nfin=2 $ a quarter of the line drive
.ends

* strongarm sampler with a set-keeper latch, q = (inp > inn) at the rising clk edge
* xp and xn recharge through the cross-coupled pair while clk is low, so they have no precharge devices
.subckt tdc_sa clk inp inn q VDD VSS

* input pair and tail
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=2 $ two fins, fast evaluation on a 15 ps clock edge
Nip xp inp tail VSS nmos_lvt l=20n nfin=1 $ one fin, light load on the line node
Nin xn inn tail VSS nmos_lvt l=20n nfin=1 $ one fin, matches nip

* cross-coupled pair
Nlp om op xp VSS nmos_lvt l=20n nfin=1 $ minimum, regeneration
Nln op om xn VSS nmos_lvt l=20n nfin=1 $ minimum, regeneration
Npp om op VDD VDD pmos_lvt l=20n nfin=1 $ minimum, regeneration
Npn op om VDD VDD pmos_lvt l=20n nfin=1 $ minimum, regeneration

* precharge while clk is low
Nrp om clk VDD VDD pmos_lvt l=20n nfin=1 $ minimum, 2 ns to precharge
Nrn op clk VDD VDD pmos_lvt l=20n nfin=1 $ minimum, 2 ns to precharge

* isolating inverters, four devices a sampler (64 in the line)
* set devices on om and op moved the threshold 5 ps with the previous decision, and equal lvt
* inverters still 0.7 ps, so the inverters switch high and turn the set devices on early
Nbn1 sm om VSS VSS nmos_lvt l=20n nfin=1 $ minimum, the same load on om in either state of q
Nbp1 sm om VDD VDD pmos_slvt l=20n nfin=1 $ slvt against the lvt nmos puts the switching point high
Nbn2 sp op VSS VSS nmos_lvt l=20n nfin=1 $ as nbn1
Nbp2 sp op VDD VDD pmos_slvt l=20n nfin=1 $ as nbp1

* set-keeper latch, holds q through the precharge half cycle
Nsp qb sm VSS VSS nmos_lvt l=20n nfin=2 $ two fins overpower the one-fin keeper
Nsn q sp VSS VSS nmos_lvt l=20n nfin=2 $ as nsp
Nkn1 q qb VSS VSS nmos_lvt l=20n nfin=1 $ keeper, also drives the 1 fF wire and the bridge
Nkp1 q qb VDD VDD pmos_lvt l=20n nfin=1 $ keeper
Nkn2 qb q VSS VSS nmos_lvt l=20n nfin=1 $ keeper
Nkp2 qb q VDD VDD pmos_lvt l=20n nfin=1 $ keeper

Cw_tail tail VSS {0.15f*wire}
Cw_xp xp VSS {0.15f*wire}
Cw_xn xn VSS {0.15f*wire}
Cw_om om VSS {0.15f*wire}
Cw_op op VSS {0.15f*wire}
Cw_sm sm VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
Cw_qb qb VSS {0.15f*wire}
.ends

.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 VDD VSS

* start buffer and complementary launch
Nbn1 s1 start VSS VSS nmos_lvt l=20n nfin=4 $ drives both launch paths
Nbp1 s1 start VDD VDD pmos_lvt l=20n nfin=4 $ drives both launch paths
Nbn2 a0 s1 VSS VSS nmos_lvt l=20n nfin=8 $ line-sized
Nbp2 a0 s1 VDD VDD pmos_lvt l=20n nfin=8 $ line-sized
Ntgn b0 VDD s1 VSS nmos_lvt l=20n nfin=8 $ pass gate, about one inverter delay like the a side
Ntgp b0 VSS s1 VDD pmos_lvt l=20n nfin=8 $ pass gate, same

* two complementary lines, a has the polarity of start at even taps
Xa1 a0 a1 VDD VSS tdc_stage
Xb1 b0 b1 VDD VSS tdc_stage
X1 a1 b1 VDD VSS tdc_couple
Xa2 a1 a2 VDD VSS tdc_stage
Xb2 b1 b2 VDD VSS tdc_stage
X2 a2 b2 VDD VSS tdc_couple
Xa3 a2 a3 VDD VSS tdc_stage
Xb3 b2 b3 VDD VSS tdc_stage
X3 a3 b3 VDD VSS tdc_couple
Xa4 a3 a4 VDD VSS tdc_stage
Xb4 b3 b4 VDD VSS tdc_stage
X4 a4 b4 VDD VSS tdc_couple
Xa5 a4 a5 VDD VSS tdc_stage
Xb5 b4 b5 VDD VSS tdc_stage
X5 a5 b5 VDD VSS tdc_couple
Xa6 a5 a6 VDD VSS tdc_stage
Xb6 b5 b6 VDD VSS tdc_stage
X6 a6 b6 VDD VSS tdc_couple
Xa7 a6 a7 VDD VSS tdc_stage
Xb7 b6 b7 VDD VSS tdc_stage
X7 a7 b7 VDD VSS tdc_couple
* tap 8 also drives the tap8 buffer or its dummy, worth about one unit
Xa8 a7 a8 VDD VSS tdc_stage units=14
Xb8 b7 b8 VDD VSS tdc_stage units=14
X8 a8 b8 VDD VSS tdc_couple
Xa9 a8 a9 VDD VSS tdc_stage
Xb9 b8 b9 VDD VSS tdc_stage
X9 a9 b9 VDD VSS tdc_couple
Xa10 a9 a10 VDD VSS tdc_stage
Xb10 b9 b10 VDD VSS tdc_stage
X10 a10 b10 VDD VSS tdc_couple
Xa11 a10 a11 VDD VSS tdc_stage
Xb11 b10 b11 VDD VSS tdc_stage
X11 a11 b11 VDD VSS tdc_couple
Xa12 a11 a12 VDD VSS tdc_stage
Xb12 b11 b12 VDD VSS tdc_stage
X12 a12 b12 VDD VSS tdc_couple
Xa13 a12 a13 VDD VSS tdc_stage
Xb13 b12 b13 VDD VSS tdc_stage
X13 a13 b13 VDD VSS tdc_couple
Xa14 a13 a14 VDD VSS tdc_stage
Xb14 b13 b14 VDD VSS tdc_stage
X14 a14 b14 VDD VSS tdc_couple
Xa15 a14 a15 VDD VSS tdc_stage
Xb15 b14 b15 VDD VSS tdc_stage
X15 a15 b15 VDD VSS tdc_couple
Xa16 a15 a16 VDD VSS tdc_stage
Xb16 b15 b16 VDD VSS tdc_stage
X16 a16 b16 VDD VSS tdc_couple
Xa17 a16 a17 VDD VSS tdc_stage
Xb17 b16 b17 VDD VSS tdc_stage
X17 a17 b17 VDD VSS tdc_couple

* samplers, each sees the rising node of its tap on inp, so every tap decides alike
Xs0 stop b1 a1 q0 VDD VSS tdc_sa
Xs1 stop a2 b2 q1 VDD VSS tdc_sa
Xs2 stop b3 a3 q2 VDD VSS tdc_sa
Xs3 stop a4 b4 q3 VDD VSS tdc_sa
Xs4 stop b5 a5 q4 VDD VSS tdc_sa
Xs5 stop a6 b6 q5 VDD VSS tdc_sa
Xs6 stop b7 a7 q6 VDD VSS tdc_sa
Xs7 stop a8 b8 q7 VDD VSS tdc_sa
Xs8 stop b9 a9 q8 VDD VSS tdc_sa
Xs9 stop a10 b10 q9 VDD VSS tdc_sa
Xs10 stop b11 a11 q10 VDD VSS tdc_sa
Xs11 stop a12 b12 q11 VDD VSS tdc_sa
Xs12 stop b13 a13 q12 VDD VSS tdc_sa
Xs13 stop a14 b14 q13 VDD VSS tdc_sa
Xs14 stop b15 a15 q14 VDD VSS tdc_sa
Xs15 stop a16 b16 q15 VDD VSS tdc_sa

* tap 8 buffer for the lock window, with a matching dummy on b8
Ntn1 t8b a8 VSS VSS nmos_lvt l=20n nfin=1 $ minimum, light load on a8
Ntp1 t8b a8 VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Ntn2 tap8 t8b VSS VSS nmos_lvt l=20n nfin=2 $ two fins for the 1 fF wire and the window input
Ntp2 tap8 t8b VDD VDD pmos_lvt l=20n nfin=2 $ two fins, same load
Ndn1 d8b b8 VSS VSS nmos_lvt l=20n nfin=1 $ copy of ntn1 so b8 sees the load of a8
Ndp1 d8b b8 VDD VDD pmos_lvt l=20n nfin=1 $ copy of ntp1

Cw_s1 s1 VSS {0.15f*wire}
Cw_t8b t8b VSS {0.15f*wire}
Cw_d8b d8b VSS {0.15f*wire}
Cw_a0 a0 VSS {0.15f*wire}
Cw_a1 a1 VSS {0.15f*wire}
Cw_a2 a2 VSS {0.15f*wire}
Cw_a3 a3 VSS {0.15f*wire}
Cw_a4 a4 VSS {0.15f*wire}
Cw_a5 a5 VSS {0.15f*wire}
Cw_a6 a6 VSS {0.15f*wire}
Cw_a7 a7 VSS {0.15f*wire}
Cw_a8 a8 VSS {0.15f*wire}
Cw_a9 a9 VSS {0.15f*wire}
Cw_a10 a10 VSS {0.15f*wire}
Cw_a11 a11 VSS {0.15f*wire}
Cw_a12 a12 VSS {0.15f*wire}
Cw_a13 a13 VSS {0.15f*wire}
Cw_a14 a14 VSS {0.15f*wire}
Cw_a15 a15 VSS {0.15f*wire}
Cw_a16 a16 VSS {0.15f*wire}
Cw_a17 a17 VSS {0.15f*wire}
Cw_b0 b0 VSS {0.15f*wire}
Cw_b1 b1 VSS {0.15f*wire}
Cw_b2 b2 VSS {0.15f*wire}
Cw_b3 b3 VSS {0.15f*wire}
Cw_b4 b4 VSS {0.15f*wire}
Cw_b5 b5 VSS {0.15f*wire}
Cw_b6 b6 VSS {0.15f*wire}
Cw_b7 b7 VSS {0.15f*wire}
Cw_b8 b8 VSS {0.15f*wire}
Cw_b9 b9 VSS {0.15f*wire}
Cw_b10 b10 VSS {0.15f*wire}
Cw_b11 b11 VSS {0.15f*wire}
Cw_b12 b12 VSS {0.15f*wire}
Cw_b13 b13 VSS {0.15f*wire}
Cw_b14 b14 VSS {0.15f*wire}
Cw_b15 b15 VSS {0.15f*wire}
Cw_b16 b16 VSS {0.15f*wire}
Cw_b17 b17 VSS {0.15f*wire}
.ends
