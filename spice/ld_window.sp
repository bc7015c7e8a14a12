* ld_window: lock window, in1 when ref is within dT of tap8, in2 within 2dT

* delay stage, the tdc's stage with its own unit count
.subckt ld_window_stage a y VDD VSS units=10
Nn y a VSS VSS nmos_lvt l=20n nfin=2 $ as the tdc line, so dT tracks the tdc step
Np y a VDD VDD pmos_lvt l=20n nfin=2 $ as the tdc line
Nv y VSS VSS VSS nmos_lvt l=20n nfin=1 m={units} $ fine bank unit, count trims each cell
.ends

* four stages make dT
.subckt ld_window_delay a y VDD VSS units=10
X1 a d1 VDD VSS ld_window_stage units={units}
X2 d1 d2 VDD VSS ld_window_stage units={units}
X3 d2 d3 VDD VSS ld_window_stage units={units}
X4 d3 y VDD VSS ld_window_stage units={units}
Cw_d1 d1 VSS {0.15f*wire}
Cw_d2 d2 VSS {0.15f*wire}
Cw_d3 d3 VSS {0.15f*wire}
.ends

* static positive-edge flip-flop, qn = not d at the last rising ck edge
.subckt ld_window_dff ck d qn VDD VSS

* local clocks
Nc1n ckn ck VSS VSS nmos_lvt l=20n nfin=1 $ minimum, one flop
Nc1p ckn ck VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nc2n ckp ckn VSS VSS nmos_lvt l=20n nfin=1 $ minimum, one flop
Nc2p ckp ckn VDD VDD pmos_lvt l=20n nfin=1 $ minimum

* master, transparent while ck is low
Nm1n md d ma VSS nmos_lvt l=20n nfin=1 $ minimum, keeps the delay line load small
Nm2n ma ckn VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nm1p md d mb VDD pmos_lvt l=20n nfin=1 $ minimum
Nm2p mb ckp VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nm3n ms md VSS VSS nmos_lvt l=20n nfin=1 $ minimum inverter
Nm3p ms md VDD VDD pmos_lvt l=20n nfin=1 $ minimum inverter
Nm4n md ckp mc VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nm5n mc ms VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Nm4p md ckn me VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Nm5p me ms VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper

* slave, transparent while ck is high
Nt1n ms ckp sh VSS nmos_lvt l=20n nfin=1 $ minimum pass gate
Nt1p ms ckn sh VDD pmos_lvt l=20n nfin=1 $ minimum pass gate
Ns1n ss sh VSS VSS nmos_lvt l=20n nfin=1 $ minimum inverter
Ns1p ss sh VDD VDD pmos_lvt l=20n nfin=1 $ minimum inverter
Ns2n sh ckn sa VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Ns3n sa ss VSS VSS nmos_lvt l=20n nfin=1 $ minimum keeper
Ns2p sh ckp sb VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Ns3p sb ss VDD VDD pmos_lvt l=20n nfin=1 $ minimum keeper
Nqn qn sh VSS VSS nmos_lvt l=20n nfin=1 $ minimum, local load
Nqp qn sh VDD VDD pmos_lvt l=20n nfin=1 $ minimum, local load

Cw_ckn ckn VSS {0.15f*wire}
Cw_ckp ckp VSS {0.15f*wire}
Cw_md md VSS {0.15f*wire}
Cw_ma ma VSS {0.15f*wire}
Cw_mb mb VSS {0.15f*wire}
Cw_ms ms VSS {0.15f*wire}
Cw_mc mc VSS {0.15f*wire}
Cw_me me VSS {0.15f*wire}
Cw_sh sh VSS {0.15f*wire}
Cw_ss ss VSS {0.15f*wire}
Cw_sa sa VSS {0.15f*wire}
Cw_sb sb VSS {0.15f*wire}
.ends

.subckt ld_window ref tap8 in1 in2 VDD VSS

* input buffers
Nrn1 rb ref VSS VSS nmos_lvt l=20n nfin=1 $ minimum, ref is shared with the tdc samplers
Nrp1 rb ref VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Nrn2 r0 rb VSS VSS nmos_lvt l=20n nfin=2 $ line-sized, drives two clocks and the chain
Nrp2 r0 rb VDD VDD pmos_lvt l=20n nfin=2 $ line-sized
Ntn1 tb tap8 VSS VSS nmos_lvt l=20n nfin=1 $ minimum, matches the ref side
Ntp1 tb tap8 VDD VDD pmos_lvt l=20n nfin=1 $ minimum
Ntn2 d0 tb VSS VSS nmos_lvt l=20n nfin=2 $ line-sized, matches the ref side
Ntp2 d0 tb VDD VDD pmos_lvt l=20n nfin=2 $ line-sized

* at a reading of 8 tap8 rises 23 ps after ref (tap buffer and sampler aperture in the tdc),
* so ref is delayed by that much and the windows centre on the set point
Xrc r0 rc VDD VSS ld_window_delay units=33

* dT and 2dT on both inputs
Xr1 rc r1 VDD VSS ld_window_delay units=15
Xr2 r1 r2 VDD VSS ld_window_delay units=18
Xd1 d0 d1 VDD VSS ld_window_delay units=15
Xd2 d1 d2 VDD VSS ld_window_delay units=18

* late flops see tap8 before ref plus dT, early flops see tap8 plus dT before ref
Xa1 r1 d0 qa1 VDD VSS ld_window_dff
Xb1 rc d1 qb1 VDD VSS ld_window_dff
Xa2 r2 d0 qa2 VDD VSS ld_window_dff
Xb2 rc d2 qb2 VDD VSS ld_window_dff

* in = late and not early
Nb1n eb1 qb1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum inverter
Nb1p eb1 qb1 VDD VDD pmos_lvt l=20n nfin=1 $ minimum inverter
Nb2n eb2 qb2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum inverter
Nb2p eb2 qb2 VDD VDD pmos_lvt l=20n nfin=1 $ minimum inverter
No1a in1 qa1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor, 1 fF wire and the bridge
No1b in1 eb1 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
No1c o1 qa1 VDD VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No1d in1 eb1 o1 VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No2a in2 qa2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor, 1 fF wire and the bridge
No2b in2 eb2 VSS VSS nmos_lvt l=20n nfin=1 $ minimum nor
No2c o2 qa2 VDD VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up
No2d in2 eb2 o2 VDD pmos_lvt l=20n nfin=2 $ two fins for the stacked pull-up

Cw_rb rb VSS {0.15f*wire}
Cw_r0 r0 VSS {0.15f*wire}
Cw_rc rc VSS {0.15f*wire}
Cw_r1 r1 VSS {0.15f*wire}
Cw_r2 r2 VSS {0.15f*wire}
Cw_tb tb VSS {0.15f*wire}
Cw_d0 d0 VSS {0.15f*wire}
Cw_d1 d1 VSS {0.15f*wire}
Cw_d2 d2 VSS {0.15f*wire}
Cw_qa1 qa1 VSS {0.15f*wire}
Cw_qb1 qb1 VSS {0.15f*wire}
Cw_qa2 qa2 VSS {0.15f*wire}
Cw_qb2 qb2 VSS {0.15f*wire}
Cw_eb1 eb1 VSS {0.15f*wire}
Cw_eb2 eb2 VSS {0.15f*wire}
Cw_o1 o1 VSS {0.15f*wire}
Cw_o2 o2 VSS {0.15f*wire}
.ends
