* ld_window: lock window, in1 when ref is within dT of tap8, in2 within 2dT

* non-inverting delay cell loaded by the shared varactor unit on both nodes
* m is the cell's own complement, which the samplers use as their second input
.subckt ld_window_delay a m y VDD VSS units=10
Nn1 m a VSS VSS nmos_lvt l=20n nfin=2 $ two fins, the units set most of the 20 ps
Np1 m a VDD VDD pmos_lvt l=20n nfin=2 $ matches the nmos drive
Xv1 m VSS VSS varactor nfin={units} $ gate on the node as in the fine bank, count trims the cell
Nn2 y m VSS VSS nmos_lvt l=20n nfin=2 $ as the first inverter
Np2 y m VDD VDD pmos_lvt l=20n nfin=2 $ as the first inverter
Xv2 y VSS VSS varactor nfin={units} $ as on m
Cw_m m VSS {0.15f*wire}
.ends

* strongarm sampler with a set-keeper latch, q = (inp > inn) at the rising clk edge, qb its inverse
* the latch sits behind inverters that switch high, as in the tdc sampler, so its state does not move the threshold
.subckt ld_window_sa clk inp inn q qb VDD VSS
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=2 $ as the tdc sampler
Nip xp inp tail VSS nmos_lvt l=20n nfin=1 $ one fin, light load on the delay cell
Nin xn inn tail VSS nmos_lvt l=20n nfin=1 $ one fin, matches nip
Nlp om op xp VSS nmos_lvt l=20n nfin=1 $ minimum, regeneration
Nln op om xn VSS nmos_lvt l=20n nfin=1 $ minimum, regeneration
Npp om op VDD VDD pmos_lvt l=20n nfin=1 $ minimum, regeneration
Npn op om VDD VDD pmos_lvt l=20n nfin=1 $ minimum, regeneration
Nrp om clk VDD VDD pmos_lvt l=20n nfin=1 $ minimum precharge
Nrn op clk VDD VDD pmos_lvt l=20n nfin=1 $ minimum precharge
Nbn1 sm om VSS VSS nmos_lvt l=20n nfin=1 $ isolating inverter as in the tdc sampler, four devices a sampler
Nbp1 sm om VDD VDD pmos_slvt l=20n nfin=1 $ slvt puts the switching point high, as in the tdc sampler
Nbn2 sp op VSS VSS nmos_lvt l=20n nfin=1 $ as nbn1
Nbp2 sp op VDD VDD pmos_slvt l=20n nfin=1 $ as nbp1
Nsp qb sm VSS VSS nmos_lvt l=20n nfin=2 $ two fins overpower the one-fin keeper
Nsn q sp VSS VSS nmos_lvt l=20n nfin=2 $ as nsp
Nkn1 q qb VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nkp1 q qb VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Nkn2 qb q VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nkp2 qb q VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Cw_tail tail VSS {0.15f*wire}
Cw_xp xp VSS {0.15f*wire}
Cw_xn xn VSS {0.15f*wire}
Cw_om om VSS {0.15f*wire}
Cw_op op VSS {0.15f*wire}
Cw_sm sm VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
.ends

.subckt ld_window ref tap8 in1 in2 VDD VSS

* input buffers
Nrn1 rb ref VSS VSS nmos_lvt l=20n nfin=1 $ minimum, ref is shared with the tdc samplers
Nrp1 rb ref VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nrn2 r0 rb VSS VSS nmos_lvt l=20n nfin=2 $ cell-sized
Nrp2 r0 rb VDD VDD pmos_lvt l=20n nfin=2 $ cell-sized
Ntn1 tb tap8 VSS VSS nmos_lvt l=20n nfin=1 $ minimum, matches the ref side
Ntp1 tb tap8 VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Ntn2 d0 tb VSS VSS nmos_lvt l=20n nfin=2 $ cell-sized, matches the ref side
Ntp2 d0 tb VDD VDD pmos_lvt l=20n nfin=2 $ cell-sized

* the tdc's tap buffer and sampler aperture put tap8 about as late after ref as the ref
* buffer here, so a few units on r0 centre both windows on the set point
Xvc r0 VSS VSS varactor nfin=3 $ trims the centre, about 0.6 ps a unit

* dT and 2dT on both inputs
Xr1 r0 r1m r1 VDD VSS ld_window_delay
Xr2 r1 r2m r2 VDD VSS ld_window_delay
Xd1 d0 d1m d1 VDD VSS ld_window_delay
Xd2 d1 d2m d2 VDD VSS ld_window_delay

* late samplers see tap8 before ref plus dT, early samplers see tap8 plus dT before ref
Xa1 r1 d0 tb qa1 qa1b VDD VSS ld_window_sa
Xb1 r0 d1 d1m qb1 qb1b VDD VSS ld_window_sa
Xa2 r2 d0 tb qa2 qa2b VDD VSS ld_window_sa
Xb2 r0 d2 d2m qb2 qb2b VDD VSS ld_window_sa

* in = late and not early
No1a in1 qa1b VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor, 1 fF wire and the bridge
No1b in1 qb1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
No1c o1 qa1b VDD VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No1d in1 qb1 o1 VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No2a in2 qa2b VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor, 1 fF wire and the bridge
No2b in2 qb2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
No2c o2 qa2b VDD VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No2d in2 qb2 o2 VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up

Cw_rb rb VSS {0.15f*wire}
Cw_r0 r0 VSS {0.15f*wire}
Cw_r1 r1 VSS {0.15f*wire}
Cw_r2 r2 VSS {0.15f*wire}
Cw_tb tb VSS {0.15f*wire}
Cw_d0 d0 VSS {0.15f*wire}
Cw_d1 d1 VSS {0.15f*wire}
Cw_d2 d2 VSS {0.15f*wire}
Cw_qa1 qa1 VSS {0.15f*wire}
Cw_qa1b qa1b VSS {0.15f*wire}
Cw_qb1 qb1 VSS {0.15f*wire}
Cw_qb1b qb1b VSS {0.15f*wire}
Cw_qa2 qa2 VSS {0.15f*wire}
Cw_qa2b qa2b VSS {0.15f*wire}
Cw_qb2 qb2 VSS {0.15f*wire}
Cw_qb2b qb2b VSS {0.15f*wire}
Cw_o1 o1 VSS {0.15f*wire}
Cw_o2 o2 VSS {0.15f*wire}
.ends
