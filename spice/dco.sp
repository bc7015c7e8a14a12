.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out VDD VSS

* ring
* minimum length, because ring gate capacitance does not tune and eats the range. the ring,
* the banks and the fixed units are three times the size the range needs, for phase noise
Nnand_pr ring1 ring3 VDD VDD pmos_lvt l=20n nfin=222 $ same pull-up as the inverters
Nnand_pe ring1 en VDD VDD pmos_lvt l=20n nfin=222 $ holds ring1 high when stopped
Nnand_nr ring1 ring3 stack VSS nmos_lvt l=20n nfin=333 $ 1.5x the inverter for the two-high stack
Nnand_ne stack en VSS VSS nmos_lvt l=20n nfin=333 $ same as its stack partner
Ninv2_p ring2 ring1 VDD VDD pmos_lvt l=20n nfin=222 $ with the fixed units, puts the tt range at 4.1 to 11.2 GHz
Ninv2_n ring2 ring1 VSS VSS nmos_lvt l=20n nfin=222 $ equal fins give near-equal edges at this supply
Ninv3_p ring3 ring2 VDD VDD pmos_lvt l=20n nfin=222 $ as stage 2
Ninv3_n ring3 ring2 VSS VSS nmos_lvt l=20n nfin=222 $ as stage 2

* output buffer
Nbuf1_p out_bar ring3 VDD VDD pmos_lvt l=20n nfin=2 $ light load on ring3
Nbuf1_n out_bar ring3 VSS VSS nmos_lvt l=20n nfin=2 $ light load on ring3
Nbuf2_p out out_bar VDD VDD pmos_lvt l=20n nfin=7 $ drives the ilfd, the dcc and 1 fF of wire, one fin more than n to match rise to fall
Nbuf2_n out out_bar VSS VSS nmos_lvt l=20n nfin=6 $ drives the ilfd, the dcc and 1 fF of wire

* code drivers
* every line driver has one fin per varactor fin it serves, so every unit sees the same
* line stiffness. a softer line follows the ring and its units weigh less
Nfine0_inp fine0_bar fine0 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nfine0_inn fine0_bar fine0 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nfine0_drvp fine0_line fine0_bar VDD VDD pmos_lvt l=20n nfin=3 $ one fin per varactor fin
Nfine0_drvn fine0_line fine0_bar VSS VSS nmos_lvt l=20n nfin=3 $ one fin per varactor fin
Nfine1_inp fine1_bar fine1 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nfine1_inn fine1_bar fine1 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nfine1_drvp fine1_line fine1_bar VDD VDD pmos_lvt l=20n nfin=6 $ one fin per varactor fin
Nfine1_drvn fine1_line fine1_bar VSS VSS nmos_lvt l=20n nfin=6 $ one fin per varactor fin
Nfine2_inp fine2_bar fine2 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nfine2_inn fine2_bar fine2 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nfine2_drvp fine2_line fine2_bar VDD VDD pmos_lvt l=20n nfin=12 $ one fin per varactor fin
Nfine2_drvn fine2_line fine2_bar VSS VSS nmos_lvt l=20n nfin=12 $ one fin per varactor fin
Nfine3_inp fine3_bar fine3 VDD VDD pmos_lvt l=20n nfin=2 $ fanout 16
Nfine3_inn fine3_bar fine3 VSS VSS nmos_lvt l=20n nfin=2 $ fanout 16
Nfine3_drvp fine3_line fine3_bar VDD VDD pmos_lvt l=20n nfin=24 $ one fin per varactor fin
Nfine3_drvn fine3_line fine3_bar VSS VSS nmos_lvt l=20n nfin=24 $ one fin per varactor fin
Nfine4_inp fine4_bar fine4 VDD VDD pmos_lvt l=20n nfin=3 $ fanout 16
Nfine4_inn fine4_bar fine4 VSS VSS nmos_lvt l=20n nfin=3 $ fanout 16
Nfine4_drvp fine4_line fine4_bar VDD VDD pmos_lvt l=20n nfin=48 $ one fin per varactor fin
Nfine4_drvn fine4_line fine4_bar VSS VSS nmos_lvt l=20n nfin=48 $ one fin per varactor fin
Nfine5_inp fine5_bar fine5 VDD VDD pmos_lvt l=20n nfin=6 $ fanout 16
Nfine5_inn fine5_bar fine5 VSS VSS nmos_lvt l=20n nfin=6 $ fanout 16
Nfine5_drvp fine5_line fine5_bar VDD VDD pmos_lvt l=20n nfin=96 $ one fin per varactor fin
Nfine5_drvn fine5_line fine5_bar VSS VSS nmos_lvt l=20n nfin=96 $ one fin per varactor fin
Nfine6_inp fine6_bar fine6 VDD VDD pmos_lvt l=20n nfin=12 $ fanout 16
Nfine6_inn fine6_bar fine6 VSS VSS nmos_lvt l=20n nfin=12 $ fanout 16
Nfine6_drvp fine6_line fine6_bar VDD VDD pmos_lvt l=20n nfin=192 $ one fin per varactor fin
Nfine6_drvn fine6_line fine6_bar VSS VSS nmos_lvt l=20n nfin=192 $ one fin per varactor fin
Nfine7_inp fine7_bar fine7 VDD VDD pmos_lvt l=20n nfin=24 $ fanout 16
Nfine7_inn fine7_bar fine7 VSS VSS nmos_lvt l=20n nfin=24 $ fanout 16
Nfine7_drvp fine7_line fine7_bar VDD VDD pmos_lvt l=20n nfin=384 $ one fin per varactor fin
Nfine7_drvn fine7_line fine7_bar VSS VSS nmos_lvt l=20n nfin=384 $ one fin per varactor fin
Nband0_inp band0_bar band0 VDD VDD pmos_lvt l=20n nfin=34 $ fanout 16
Nband0_inn band0_bar band0 VSS VSS nmos_lvt l=20n nfin=34 $ fanout 16
Nband0_drvp band0_line band0_bar VDD VDD pmos_lvt l=20n nfin=540 $ one fin per varactor fin
Nband0_drvn band0_line band0_bar VSS VSS nmos_lvt l=20n nfin=540 $ one fin per varactor fin
Nband1_inp band1_bar band1 VDD VDD pmos_lvt l=20n nfin=68 $ fanout 16
Nband1_inn band1_bar band1 VSS VSS nmos_lvt l=20n nfin=68 $ fanout 16
Nband1_drvp band1_line band1_bar VDD VDD pmos_lvt l=20n nfin=1080 $ one fin per varactor fin
Nband1_drvn band1_line band1_bar VSS VSS nmos_lvt l=20n nfin=1080 $ one fin per varactor fin
Nband2_inp band2_bar band2 VDD VDD pmos_lvt l=20n nfin=135 $ fanout 16
Nband2_inn band2_bar band2 VSS VSS nmos_lvt l=20n nfin=135 $ fanout 16
Nband2_drvp band2_line band2_bar VDD VDD pmos_lvt l=20n nfin=2160 $ one fin per varactor fin
Nband2_drvn band2_line band2_bar VSS VSS nmos_lvt l=20n nfin=2160 $ one fin per varactor fin
Nband3_inp band3_bar band3 VDD VDD pmos_lvt l=20n nfin=270 $ fanout 16
Nband3_inn band3_bar band3 VSS VSS nmos_lvt l=20n nfin=270 $ fanout 16
Nband3_drvp band3_line band3_bar VDD VDD pmos_lvt l=20n nfin=4320 $ one fin per varactor fin
Nband3_drvn band3_line band3_bar VSS VSS nmos_lvt l=20n nfin=4320 $ one fin per varactor fin
Nband4_inp band4_bar band4 VDD VDD pmos_lvt l=20n nfin=540 $ fanout 16
Nband4_inn band4_bar band4 VSS VSS nmos_lvt l=20n nfin=540 $ fanout 16
Nband4_drvp band4_line band4_bar VDD VDD pmos_lvt l=20n nfin=8640 $ one fin per varactor fin
Nband4_drvn band4_line band4_bar VSS VSS nmos_lvt l=20n nfin=8640 $ one fin per varactor fin

* fine bank
* a unit is three fins of the shared varactor. a high line turns its units off, so a code
* bit of 1 raises the frequency. each bit is spread over the three nodes as evenly as whole
* units allow, 85 units a node at full code
Xfine0_1 ring1 fine0_line VSS varactor nfin=3 $ fine0, 1 of 1 unit
Xfine1_2 ring2 fine1_line VSS varactor nfin=3 $ fine1, 1 of 2 units
Xfine1_3 ring3 fine1_line VSS varactor nfin=3 $ fine1, 1 of 2 units
Xfine2_1 ring1 fine2_line VSS varactor nfin=6 $ fine2, 2 of 4 units
Xfine2_2 ring2 fine2_line VSS varactor nfin=3 $ fine2, 1 of 4 units
Xfine2_3 ring3 fine2_line VSS varactor nfin=3 $ fine2, 1 of 4 units
Xfine3_1 ring1 fine3_line VSS varactor nfin=6 $ fine3, 2 of 8 units
Xfine3_2 ring2 fine3_line VSS varactor nfin=9 $ fine3, 3 of 8 units
Xfine3_3 ring3 fine3_line VSS varactor nfin=9 $ fine3, 3 of 8 units
Xfine4_1 ring1 fine4_line VSS varactor nfin=18 $ fine4, 6 of 16 units
Xfine4_2 ring2 fine4_line VSS varactor nfin=15 $ fine4, 5 of 16 units
Xfine4_3 ring3 fine4_line VSS varactor nfin=15 $ fine4, 5 of 16 units
Xfine5_1 ring1 fine5_line VSS varactor nfin=30 $ fine5, 10 of 32 units
Xfine5_2 ring2 fine5_line VSS varactor nfin=33 $ fine5, 11 of 32 units
Xfine5_3 ring3 fine5_line VSS varactor nfin=33 $ fine5, 11 of 32 units
Xfine6_1 ring1 fine6_line VSS varactor nfin=66 $ fine6, 22 of 64 units
Xfine6_2 ring2 fine6_line VSS varactor nfin=63 $ fine6, 21 of 64 units
Xfine6_3 ring3 fine6_line VSS varactor nfin=63 $ fine6, 21 of 64 units
Xfine7_1 ring1 fine7_line VSS varactor nfin=126 $ fine7, 42 of 128 units
Xfine7_2 ring2 fine7_line VSS varactor nfin=129 $ fine7, 43 of 128 units
Xfine7_3 ring3 fine7_line VSS varactor nfin=129 $ fine7, 43 of 128 units

* coarse bank
* a band step is 180 units, a third on each node, so the 255 fine codes span 1.42 band steps
Xband0_1 ring1 band0_line VSS varactor nfin=180 $ band0, 180 units over three nodes
Xband0_2 ring2 band0_line VSS varactor nfin=180 $ band0, 180 units over three nodes
Xband0_3 ring3 band0_line VSS varactor nfin=180 $ band0, 180 units over three nodes
Xband1_1 ring1 band1_line VSS varactor nfin=360 $ band1, 360 units over three nodes
Xband1_2 ring2 band1_line VSS varactor nfin=360 $ band1, 360 units over three nodes
Xband1_3 ring3 band1_line VSS varactor nfin=360 $ band1, 360 units over three nodes
Xband2_1 ring1 band2_line VSS varactor nfin=720 $ band2, 720 units over three nodes
Xband2_2 ring2 band2_line VSS varactor nfin=720 $ band2, 720 units over three nodes
Xband2_3 ring3 band2_line VSS varactor nfin=720 $ band2, 720 units over three nodes
Xband3_1 ring1 band3_line VSS varactor nfin=1440 $ band3, 1440 units over three nodes
Xband3_2 ring2 band3_line VSS varactor nfin=1440 $ band3, 1440 units over three nodes
Xband3_3 ring3 band3_line VSS varactor nfin=1440 $ band3, 1440 units over three nodes
Xband4_1 ring1 band4_line VSS varactor nfin=2880 $ band4, 2880 units over three nodes
Xband4_2 ring2 band4_line VSS varactor nfin=2880 $ band4, 2880 units over three nodes
Xband4_3 ring3 band4_line VSS varactor nfin=2880 $ band4, 2880 units over three nodes

* fixed units
* always on, line at VSS. they lower the whole range so that it covers 5 to 8 GHz at ss and
* ff, and being the same unit they track the banks
Xfixed1 ring1 VSS VSS varactor nfin=495 $ 165 units, sets the top of the range
Xfixed2 ring2 VSS VSS varactor nfin=495 $ 165 units, sets the top of the range
Xfixed3 ring3 VSS VSS varactor nfin=495 $ 165 units, sets the top of the range

* wire loads
Cw_ring1 ring1 VSS {0.15f*wire}
Cw_ring2 ring2 VSS {0.15f*wire}
Cw_ring3 ring3 VSS {0.15f*wire}
Cw_stack stack VSS {0.15f*wire}
Cw_out_bar out_bar VSS {0.15f*wire}
Cw_fine0_bar fine0_bar VSS {0.15f*wire}
Cw_fine1_bar fine1_bar VSS {0.15f*wire}
Cw_fine2_bar fine2_bar VSS {0.15f*wire}
Cw_fine3_bar fine3_bar VSS {0.15f*wire}
Cw_fine4_bar fine4_bar VSS {0.15f*wire}
Cw_fine5_bar fine5_bar VSS {0.15f*wire}
Cw_fine6_bar fine6_bar VSS {0.15f*wire}
Cw_fine7_bar fine7_bar VSS {0.15f*wire}
Cw_fine0_line fine0_line VSS {0.15f*wire}
Cw_fine1_line fine1_line VSS {0.15f*wire}
Cw_fine2_line fine2_line VSS {0.15f*wire}
Cw_fine3_line fine3_line VSS {0.15f*wire}
Cw_fine4_line fine4_line VSS {0.15f*wire}
Cw_fine5_line fine5_line VSS {0.15f*wire}
Cw_fine6_line fine6_line VSS {0.15f*wire}
Cw_fine7_line fine7_line VSS {0.15f*wire}
Cw_band0_bar band0_bar VSS {0.15f*wire}
Cw_band1_bar band1_bar VSS {0.15f*wire}
Cw_band2_bar band2_bar VSS {0.15f*wire}
Cw_band3_bar band3_bar VSS {0.15f*wire}
Cw_band4_bar band4_bar VSS {0.15f*wire}
Cw_band0_line band0_line VSS {0.15f*wire}
Cw_band1_line band1_line VSS {0.15f*wire}
Cw_band2_line band2_line VSS {0.15f*wire}
Cw_band3_line band3_line VSS {0.15f*wire}
Cw_band4_line band4_line VSS {0.15f*wire}

.ends dco
