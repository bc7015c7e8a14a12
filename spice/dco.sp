.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out VDD VSS

* ring
* minimum length in the ring, because at twice the length the extra gate
* capacitance cannot be tuned and the range no longer covers 5 to 8 GHz with margin
Nnand_pr ring1 ring3 VDD VDD pmos_lvt l=20n nfin=41 $ same pull-up as the inverters
Nnand_pe ring1 en VDD VDD pmos_lvt l=20n nfin=41 $ holds ring1 high when stopped, matched to the ring pull-up
Nnand_nr ring1 ring3 stack VSS nmos_lvt l=20n nfin=62 $ 1.5x the inverter for the two-high stack, balances the falling edge
Nnand_ne stack en VSS VSS nmos_lvt l=20n nfin=62 $ same as its stack partner
Ninv2_p ring2 ring1 VDD VDD pmos_lvt l=20n nfin=41 $ centres the range at tt on 1945 units a node
Ninv2_n ring2 ring1 VSS VSS nmos_lvt l=20n nfin=41 $ equal fins give equal edges at this supply
Ninv3_p ring3 ring2 VDD VDD pmos_lvt l=20n nfin=41 $ as stage 2
Ninv3_n ring3 ring2 VSS VSS nmos_lvt l=20n nfin=41 $ as stage 2

* output buffer
Nbuf1_p out_bar ring3 VDD VDD pmos_lvt l=20n nfin=2 $ light load on ring3
Nbuf1_n out_bar ring3 VSS VSS nmos_lvt l=20n nfin=2 $ light load on ring3
Nbuf2_p out out_bar VDD VDD pmos_lvt l=20n nfin=7 $ about 12 ps edges into 5 fF, one fin more than n to match rise to fall
Nbuf2_n out out_bar VSS VSS nmos_lvt l=20n nfin=6 $ about 12 ps edges into 5 fF

* code drivers
* each line driver has one fin per varactor unit it serves, so every unit sees the
* same line stiffness and a band step stays at 180 fine codes. lighter drivers let
* the lines follow the ring and shrink the band step
Nf0_inp fine_bar0 fine0 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nf0_inn fine_bar0 fine0 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nf0_drvp fine_line0 fine_bar0 VDD VDD pmos_lvt l=20n nfin=1 $ one fin per unit
Nf0_drvn fine_line0 fine_bar0 VSS VSS nmos_lvt l=20n nfin=1 $ one fin per unit
Nf1_inp fine_bar1 fine1 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nf1_inn fine_bar1 fine1 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nf1_drvp fine_line1 fine_bar1 VDD VDD pmos_lvt l=20n nfin=2 $ one fin per unit
Nf1_drvn fine_line1 fine_bar1 VSS VSS nmos_lvt l=20n nfin=2 $ one fin per unit
Nf2_inp fine_bar2 fine2 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nf2_inn fine_bar2 fine2 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nf2_drvp fine_line2 fine_bar2 VDD VDD pmos_lvt l=20n nfin=4 $ one fin per unit
Nf2_drvn fine_line2 fine_bar2 VSS VSS nmos_lvt l=20n nfin=4 $ one fin per unit
Nf3_inp fine_bar3 fine3 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nf3_inn fine_bar3 fine3 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nf3_drvp fine_line3 fine_bar3 VDD VDD pmos_lvt l=20n nfin=8 $ one fin per unit
Nf3_drvn fine_line3 fine_bar3 VSS VSS nmos_lvt l=20n nfin=8 $ one fin per unit
Nf4_inp fine_bar4 fine4 VDD VDD pmos_lvt l=20n nfin=1 $ smallest port load
Nf4_inn fine_bar4 fine4 VSS VSS nmos_lvt l=20n nfin=1 $ smallest port load
Nf4_drvp fine_line4 fine_bar4 VDD VDD pmos_lvt l=20n nfin=16 $ one fin per unit
Nf4_drvn fine_line4 fine_bar4 VSS VSS nmos_lvt l=20n nfin=16 $ one fin per unit
Nf5_inp fine_bar5 fine5 VDD VDD pmos_lvt l=20n nfin=2 $ fanout 16
Nf5_inn fine_bar5 fine5 VSS VSS nmos_lvt l=20n nfin=2 $ fanout 16
Nf5_drvp fine_line5 fine_bar5 VDD VDD pmos_lvt l=20n nfin=32 $ one fin per unit
Nf5_drvn fine_line5 fine_bar5 VSS VSS nmos_lvt l=20n nfin=32 $ one fin per unit
Nf6_inp fine_bar6 fine6 VDD VDD pmos_lvt l=20n nfin=4 $ fanout 16
Nf6_inn fine_bar6 fine6 VSS VSS nmos_lvt l=20n nfin=4 $ fanout 16
Nf6_drvp fine_line6 fine_bar6 VDD VDD pmos_lvt l=20n nfin=64 $ one fin per unit
Nf6_drvn fine_line6 fine_bar6 VSS VSS nmos_lvt l=20n nfin=64 $ one fin per unit
Nf7_inp fine_bar7 fine7 VDD VDD pmos_lvt l=20n nfin=8 $ fanout 16
Nf7_inn fine_bar7 fine7 VSS VSS nmos_lvt l=20n nfin=8 $ fanout 16
Nf7_drvp fine_line7 fine_bar7 VDD VDD pmos_lvt l=20n nfin=128 $ one fin per unit
Nf7_drvn fine_line7 fine_bar7 VSS VSS nmos_lvt l=20n nfin=128 $ one fin per unit
Nb0_inp band_bar0 band0 VDD VDD pmos_lvt l=20n nfin=11 $ fanout 16
Nb0_inn band_bar0 band0 VSS VSS nmos_lvt l=20n nfin=11 $ fanout 16
Nb0_drvp band_line0 band_bar0 VDD VDD pmos_lvt l=20n nfin=180 $ one fin per unit
Nb0_drvn band_line0 band_bar0 VSS VSS nmos_lvt l=20n nfin=180 $ one fin per unit
Nb1_inp band_bar1 band1 VDD VDD pmos_lvt l=20n nfin=22 $ fanout 16
Nb1_inn band_bar1 band1 VSS VSS nmos_lvt l=20n nfin=22 $ fanout 16
Nb1_drvp band_line1 band_bar1 VDD VDD pmos_lvt l=20n nfin=360 $ one fin per unit
Nb1_drvn band_line1 band_bar1 VSS VSS nmos_lvt l=20n nfin=360 $ one fin per unit
Nb2_inp band_bar2 band2 VDD VDD pmos_lvt l=20n nfin=45 $ fanout 16
Nb2_inn band_bar2 band2 VSS VSS nmos_lvt l=20n nfin=45 $ fanout 16
Nb2_drvp band_line2 band_bar2 VDD VDD pmos_lvt l=20n nfin=720 $ one fin per unit
Nb2_drvn band_line2 band_bar2 VSS VSS nmos_lvt l=20n nfin=720 $ one fin per unit
Nb3_inp band_bar3 band3 VDD VDD pmos_lvt l=20n nfin=90 $ fanout 16
Nb3_inn band_bar3 band3 VSS VSS nmos_lvt l=20n nfin=90 $ fanout 16
Nb3_drvp band_line3 band_bar3 VDD VDD pmos_lvt l=20n nfin=1440 $ one fin per unit
Nb3_drvn band_line3 band_bar3 VSS VSS nmos_lvt l=20n nfin=1440 $ one fin per unit
Nb4_inp band_bar4 band4 VDD VDD pmos_lvt l=20n nfin=180 $ fanout 16
Nb4_inn band_bar4 band4 VSS VSS nmos_lvt l=20n nfin=180 $ fanout 16
Nb4_drvp band_line4 band_bar4 VDD VDD pmos_lvt l=20n nfin=2880 $ one fin per unit
Nb4_drvn band_line4 band_bar4 VSS VSS nmos_lvt l=20n nfin=2880 $ one fin per unit

* fine bank
* the unit is one fin of nmos_lvt at 20 nm, gate on the ring, source and drain on
* the line. a high line turns the units off, so a code bit of 1 raises the
* frequency. each bit is spread over the three nodes as evenly as whole units
* allow, 85 units a node at full code
Nf0_var1 fine_line0 ring1 fine_line0 VSS nmos_lvt l=20n nfin=1 $ fine0, 1 unit
Nf1_var2 fine_line1 ring2 fine_line1 VSS nmos_lvt l=20n nfin=1 $ fine1, 1 of 2 units
Nf1_var3 fine_line1 ring3 fine_line1 VSS nmos_lvt l=20n nfin=1 $ fine1, 1 of 2 units
Nf2_var1 fine_line2 ring1 fine_line2 VSS nmos_lvt l=20n nfin=2 $ fine2, 2 of 4 units
Nf2_var2 fine_line2 ring2 fine_line2 VSS nmos_lvt l=20n nfin=1 $ fine2, 1 of 4 units
Nf2_var3 fine_line2 ring3 fine_line2 VSS nmos_lvt l=20n nfin=1 $ fine2, 1 of 4 units
Nf3_var1 fine_line3 ring1 fine_line3 VSS nmos_lvt l=20n nfin=2 $ fine3, 2 of 8 units
Nf3_var2 fine_line3 ring2 fine_line3 VSS nmos_lvt l=20n nfin=3 $ fine3, 3 of 8 units
Nf3_var3 fine_line3 ring3 fine_line3 VSS nmos_lvt l=20n nfin=3 $ fine3, 3 of 8 units
Nf4_var1 fine_line4 ring1 fine_line4 VSS nmos_lvt l=20n nfin=6 $ fine4, 6 of 16 units
Nf4_var2 fine_line4 ring2 fine_line4 VSS nmos_lvt l=20n nfin=5 $ fine4, 5 of 16 units
Nf4_var3 fine_line4 ring3 fine_line4 VSS nmos_lvt l=20n nfin=5 $ fine4, 5 of 16 units
Nf5_var1 fine_line5 ring1 fine_line5 VSS nmos_lvt l=20n nfin=10 $ fine5, 10 of 32 units
Nf5_var2 fine_line5 ring2 fine_line5 VSS nmos_lvt l=20n nfin=11 $ fine5, 11 of 32 units
Nf5_var3 fine_line5 ring3 fine_line5 VSS nmos_lvt l=20n nfin=11 $ fine5, 11 of 32 units
Nf6_var1 fine_line6 ring1 fine_line6 VSS nmos_lvt l=20n nfin=22 $ fine6, 22 of 64 units
Nf6_var2 fine_line6 ring2 fine_line6 VSS nmos_lvt l=20n nfin=21 $ fine6, 21 of 64 units
Nf6_var3 fine_line6 ring3 fine_line6 VSS nmos_lvt l=20n nfin=21 $ fine6, 21 of 64 units
Nf7_var1 fine_line7 ring1 fine_line7 VSS nmos_lvt l=20n nfin=42 $ fine7, 42 of 128 units
Nf7_var2 fine_line7 ring2 fine_line7 VSS nmos_lvt l=20n nfin=43 $ fine7, 43 of 128 units
Nf7_var3 fine_line7 ring3 fine_line7 VSS nmos_lvt l=20n nfin=43 $ fine7, 43 of 128 units

* coarse bank
* a band step is 180 units, a third on each node, and the 255 fine codes span
* 1.42 band steps
Nb0_var1 band_line0 ring1 band_line0 VSS nmos_lvt l=20n nfin=60 $ band0, 180 units over three nodes
Nb0_var2 band_line0 ring2 band_line0 VSS nmos_lvt l=20n nfin=60 $ band0, 180 units over three nodes
Nb0_var3 band_line0 ring3 band_line0 VSS nmos_lvt l=20n nfin=60 $ band0, 180 units over three nodes
Nb1_var1 band_line1 ring1 band_line1 VSS nmos_lvt l=20n nfin=120 $ band1, 360 units over three nodes
Nb1_var2 band_line1 ring2 band_line1 VSS nmos_lvt l=20n nfin=120 $ band1, 360 units over three nodes
Nb1_var3 band_line1 ring3 band_line1 VSS nmos_lvt l=20n nfin=120 $ band1, 360 units over three nodes
Nb2_var1 band_line2 ring1 band_line2 VSS nmos_lvt l=20n nfin=240 $ band2, 720 units over three nodes
Nb2_var2 band_line2 ring2 band_line2 VSS nmos_lvt l=20n nfin=240 $ band2, 720 units over three nodes
Nb2_var3 band_line2 ring3 band_line2 VSS nmos_lvt l=20n nfin=240 $ band2, 720 units over three nodes
Nb3_var1 band_line3 ring1 band_line3 VSS nmos_lvt l=20n nfin=480 $ band3, 1440 units over three nodes
Nb3_var2 band_line3 ring2 band_line3 VSS nmos_lvt l=20n nfin=480 $ band3, 1440 units over three nodes
Nb3_var3 band_line3 ring3 band_line3 VSS nmos_lvt l=20n nfin=480 $ band3, 1440 units over three nodes
Nb4_var1 band_line4 ring1 band_line4 VSS nmos_lvt l=20n nfin=960 $ band4, 2880 units over three nodes
Nb4_var2 band_line4 ring2 band_line4 VSS nmos_lvt l=20n nfin=960 $ band4, 2880 units over three nodes
Nb4_var3 band_line4 ring3 band_line4 VSS nmos_lvt l=20n nfin=960 $ band4, 2880 units over three nodes

* wire loads
Cw_ring1 ring1 VSS {0.15f*wire}
Cw_ring2 ring2 VSS {0.15f*wire}
Cw_ring3 ring3 VSS {0.15f*wire}
Cw_stack stack VSS {0.15f*wire}
Cw_out_bar out_bar VSS {0.15f*wire}
Cw_fine_bar0 fine_bar0 VSS {0.15f*wire}
Cw_fine_bar1 fine_bar1 VSS {0.15f*wire}
Cw_fine_bar2 fine_bar2 VSS {0.15f*wire}
Cw_fine_bar3 fine_bar3 VSS {0.15f*wire}
Cw_fine_bar4 fine_bar4 VSS {0.15f*wire}
Cw_fine_bar5 fine_bar5 VSS {0.15f*wire}
Cw_fine_bar6 fine_bar6 VSS {0.15f*wire}
Cw_fine_bar7 fine_bar7 VSS {0.15f*wire}
Cw_fine_line0 fine_line0 VSS {0.15f*wire}
Cw_fine_line1 fine_line1 VSS {0.15f*wire}
Cw_fine_line2 fine_line2 VSS {0.15f*wire}
Cw_fine_line3 fine_line3 VSS {0.15f*wire}
Cw_fine_line4 fine_line4 VSS {0.15f*wire}
Cw_fine_line5 fine_line5 VSS {0.15f*wire}
Cw_fine_line6 fine_line6 VSS {0.15f*wire}
Cw_fine_line7 fine_line7 VSS {0.15f*wire}
Cw_band_bar0 band_bar0 VSS {0.15f*wire}
Cw_band_bar1 band_bar1 VSS {0.15f*wire}
Cw_band_bar2 band_bar2 VSS {0.15f*wire}
Cw_band_bar3 band_bar3 VSS {0.15f*wire}
Cw_band_bar4 band_bar4 VSS {0.15f*wire}
Cw_band_line0 band_line0 VSS {0.15f*wire}
Cw_band_line1 band_line1 VSS {0.15f*wire}
Cw_band_line2 band_line2 VSS {0.15f*wire}
Cw_band_line3 band_line3 VSS {0.15f*wire}
Cw_band_line4 band_line4 VSS {0.15f*wire}

.ends dco
