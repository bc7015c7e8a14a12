.subckt dcc in code0 code1 code2 code3 code4 out VDD VSS

* input stage
Nn0 n1 in VSS VSS nmos_lvt l=20n nfin=4 $ four fins, so Nn1 is driven at fanout 2 and the stage adds little mismatch
Np0 n1 in VDD VDD pmos_lvt l=20n nfin=4 $ as the nmos

* edge drivers
* each drives one varactor node. drivers and varactors are four times the first cut, which keeps
* the step and halves the drivers' threshold spread, the largest share of the mismatch
Nn1 n2 n1 VSS VSS nmos_lvt l=20n nfin=8 $ drive sets the step, same in every driver
Np1 n2 n1 VDD VDD pmos_lvt l=20n nfin=8 $ same as the nmos so the node is symmetric
Nn2 n3 n2 VSS VSS nmos_lvt l=20n nfin=8 $ as Nn1
Np2 n3 n2 VDD VDD pmos_lvt l=20n nfin=8 $ as Np1
Nn3 n4 n3 VSS VSS nmos_lvt l=20n nfin=8 $ as Nn1
Np3 n4 n3 VDD VDD pmos_lvt l=20n nfin=8 $ as Np1
Nn4 n5 n4 VSS VSS nmos_lvt l=20n nfin=8 $ as Nn1
Np4 n5 n4 VDD VDD pmos_lvt l=20n nfin=8 $ as Np1

* output stages
Nn5 n6 n5 VSS VSS nmos_lvt l=20n nfin=8 $ same load on n5 as on n2 to n4
Np5 n6 n5 VDD VDD pmos_lvt l=20n nfin=8 $ as the nmos
Nn6 out n6 VSS VSS nmos_lvt l=20n nfin=8 $ drives the outbuf input and 1 fF of wire, about 2 fF
Np6 out n6 VDD VDD pmos_lvt l=20n nfin=15 $ sets the spine near 49 % at ss and 56 % at ff at code 16, so mismatch at ss has more room upwards where it is largest

* code lines
* cb is high for a zero bit and feeds the even nodes, ct follows the bit and feeds the odd nodes.
* every line driver has one fin for each two varactor fins on its line, so the lines bounce alike and no bit loses weight.
Ncbn0 cb0 code0 VSS VSS nmos_lvt l=20n nfin=4 $ 8 varactor fins on the line
Ncbp0 cb0 code0 VDD VDD pmos_lvt l=20n nfin=4 $ as the nmos
Ncbn1 cb1 code1 VSS VSS nmos_lvt l=20n nfin=4 $ 8 varactor fins
Ncbp1 cb1 code1 VDD VDD pmos_lvt l=20n nfin=4 $ as the nmos
Nctn1 ct1 cb1 VSS VSS nmos_lvt l=20n nfin=4 $ 8 varactor fins
Nctp1 ct1 cb1 VDD VDD pmos_lvt l=20n nfin=4 $ as the nmos
Ncbn2 cb2 code2 VSS VSS nmos_lvt l=20n nfin=8 $ 16 varactor fins
Ncbp2 cb2 code2 VDD VDD pmos_lvt l=20n nfin=8 $ as the nmos
Nctn2 ct2 cb2 VSS VSS nmos_lvt l=20n nfin=8 $ 16 varactor fins
Nctp2 ct2 cb2 VDD VDD pmos_lvt l=20n nfin=8 $ as the nmos
Ncbn3 cb3 code3 VSS VSS nmos_lvt l=20n nfin=16 $ 32 varactor fins
Ncbp3 cb3 code3 VDD VDD pmos_lvt l=20n nfin=16 $ as the nmos
Nctn3 ct3 cb3 VSS VSS nmos_lvt l=20n nfin=16 $ 32 varactor fins
Nctp3 ct3 cb3 VDD VDD pmos_lvt l=20n nfin=16 $ as the nmos
Ncbn4 cb4 code4 VSS VSS nmos_lvt l=20n nfin=32 $ 64 varactor fins
Ncbp4 cb4 code4 VDD VDD pmos_lvt l=20n nfin=32 $ as the nmos
Nctn4 ct4 cb4 VSS VSS nmos_lvt l=20n nfin=32 $ 64 varactor fins
Nctp4 ct4 cb4 VDD VDD pmos_lvt l=20n nfin=32 $ as the nmos

* varactor banks
* a low line makes the nmos varactor slow its node's falling edge, a high line makes the pmos one slow the rising edge.
* a unit is four fins of each type. every node holds 8 units and bits 2 to 4 are spread evenly over the nodes, so a node's own gain sets no major-carry step.
Nv4n2 cb4 n2 cb4 cb4 nmos_lvt l=109n nfin=16 $ bit 4, a quarter of 16 units
Nv4p2 cb4 n2 cb4 cb4 pmos_lvt l=109n nfin=16 $ bit 4
Nv3n2 cb3 n2 cb3 cb3 nmos_lvt l=109n nfin=8 $ bit 3, a quarter of 8 units
Nv3p2 cb3 n2 cb3 cb3 pmos_lvt l=109n nfin=8 $ bit 3
Nv2n2 cb2 n2 cb2 cb2 nmos_lvt l=109n nfin=4 $ bit 2, a quarter of 4 units
Nv2p2 cb2 n2 cb2 cb2 pmos_lvt l=109n nfin=4 $ bit 2
Nv1n2 cb1 n2 cb1 cb1 nmos_lvt l=109n nfin=4 $ bit 1, half of 2 units
Nv1p2 cb1 n2 cb1 cb1 pmos_lvt l=109n nfin=4 $ bit 1

Nv4n3 ct4 n3 ct4 ct4 nmos_lvt l=109n nfin=16 $ bit 4
Nv4p3 ct4 n3 ct4 ct4 pmos_lvt l=109n nfin=16 $ bit 4
Nv3n3 ct3 n3 ct3 ct3 nmos_lvt l=109n nfin=8 $ bit 3
Nv3p3 ct3 n3 ct3 ct3 pmos_lvt l=109n nfin=8 $ bit 3
Nv2n3 ct2 n3 ct2 ct2 nmos_lvt l=109n nfin=4 $ bit 2
Nv2p3 ct2 n3 ct2 ct2 pmos_lvt l=109n nfin=4 $ bit 2
Nv1n3 ct1 n3 ct1 ct1 nmos_lvt l=109n nfin=4 $ bit 1, other half
Nv1p3 ct1 n3 ct1 ct1 pmos_lvt l=109n nfin=4 $ bit 1

Nv4n4 cb4 n4 cb4 cb4 nmos_lvt l=109n nfin=16 $ bit 4
Nv4p4 cb4 n4 cb4 cb4 pmos_lvt l=109n nfin=16 $ bit 4
Nv3n4 cb3 n4 cb3 cb3 nmos_lvt l=109n nfin=8 $ bit 3
Nv3p4 cb3 n4 cb3 cb3 pmos_lvt l=109n nfin=8 $ bit 3
Nv2n4 cb2 n4 cb2 cb2 nmos_lvt l=109n nfin=4 $ bit 2
Nv2p4 cb2 n4 cb2 cb2 pmos_lvt l=109n nfin=4 $ bit 2
Nv0n4 cb0 n4 cb0 cb0 nmos_lvt l=104n nfin=4 $ bit 0, shorter because n4 has the highest node gain and bit 0 sits on it alone
Nv0p4 cb0 n4 cb0 cb0 pmos_lvt l=104n nfin=4 $ bit 0, as Nv0n4

Nv4n5 ct4 n5 ct4 ct4 nmos_lvt l=109n nfin=16 $ bit 4
Nv4p5 ct4 n5 ct4 ct4 pmos_lvt l=109n nfin=16 $ bit 4
Nv3n5 ct3 n5 ct3 ct3 nmos_lvt l=109n nfin=8 $ bit 3
Nv3p5 ct3 n5 ct3 ct3 pmos_lvt l=109n nfin=8 $ bit 3
Nv2n5 ct2 n5 ct2 ct2 nmos_lvt l=109n nfin=4 $ bit 2
Nv2p5 ct2 n5 ct2 ct2 pmos_lvt l=109n nfin=4 $ bit 2

* a unit held as a zero bit, so code 16 leaves as many units slowing rising edges as falling ones
Nvzn5 VSS n5 VSS VSS nmos_lvt l=109n nfin=4 $ fixed unit
Nvzp5 VSS n5 VSS VSS pmos_lvt l=109n nfin=4 $ fixed unit

* n6 carries a bank held at four units each way, so the stage after n5 is as slow as the one after every other varactor node
Nvan6 VSS n6 VSS VSS nmos_lvt l=109n nfin=16 $ four units, falling edge
Nvin6 VDD n6 VDD VDD nmos_lvt l=109n nfin=16 $ idle half of those units
Nvap6 VDD n6 VDD VDD pmos_lvt l=109n nfin=16 $ four units, rising edge
Nvip6 VSS n6 VSS VSS pmos_lvt l=109n nfin=16 $ idle half of those units

* line decoupling
Cd_cb0 cb0 VSS {8f*cscale} $ 1 fF per varactor fin on the line
Cd_cb1 cb1 VSS {8f*cscale} $ 1 fF per varactor fin on the line
Cd_ct1 ct1 VSS {8f*cscale} $ 1 fF per varactor fin on the line
Cd_cb2 cb2 VSS {16f*cscale} $ 1 fF per varactor fin on the line
Cd_ct2 ct2 VSS {16f*cscale} $ 1 fF per varactor fin on the line
Cd_cb3 cb3 VSS {32f*cscale} $ 1 fF per varactor fin on the line
Cd_ct3 ct3 VSS {32f*cscale} $ 1 fF per varactor fin on the line
Cd_cb4 cb4 VSS {64f*cscale} $ 1 fF per varactor fin on the line
Cd_ct4 ct4 VSS {64f*cscale} $ 1 fF per varactor fin on the line

* wire loads
Cw_n1 n1 VSS {0.15f*wire}
Cw_n2 n2 VSS {0.15f*wire}
Cw_n3 n3 VSS {0.15f*wire}
Cw_n4 n4 VSS {0.15f*wire}
Cw_n5 n5 VSS {0.15f*wire}
Cw_n6 n6 VSS {0.15f*wire}
Cw_cb0 cb0 VSS {0.15f*wire}
Cw_cb1 cb1 VSS {0.15f*wire}
Cw_ct1 ct1 VSS {0.15f*wire}
Cw_cb2 cb2 VSS {0.15f*wire}
Cw_ct2 ct2 VSS {0.15f*wire}
Cw_cb3 cb3 VSS {0.15f*wire}
Cw_ct3 ct3 VSS {0.15f*wire}
Cw_cb4 cb4 VSS {0.15f*wire}
Cw_ct4 ct4 VSS {0.15f*wire}
.ends
