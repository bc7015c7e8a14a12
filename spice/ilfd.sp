.subckt ilfd inj code0 code1 code2 code3 out VDD VSS

* ring
* The stage is the dco's inverter scaled to 8 fins, and every node carries the same
* shared unit as the dco's banks, so the codes move with the dco's bands over corners.
Np1 n1 n3 hd VDD pmos_lvt l=20n nfin=8 $ stage one, its pull-up under the header
Nn1 n1 n3 ft VSS nmos_lvt l=20n nfin=8 $ stage one, its pull-down over the footer
Np2 n2 n1 VDD VDD pmos_lvt l=20n nfin=8 $ as stage one
Nn2 n2 n1 VSS VSS nmos_lvt l=20n nfin=8 $ as stage one
Np3 n3 n2 VDD VDD pmos_lvt l=20n nfin=8 $ as stage one
Nn3 n3 n2 VSS VSS nmos_lvt l=20n nfin=8 $ as stage one

* injection into stage one
* At divide-by-2 the footer and the header, driven from opposite phases of inj, pull
* both edges of n1 toward the same input phase, which centres the lock range.
Nf ft gn VSS VSS nmos_lvt l=20n nfin=8 $ same fins as the stage, starves its fall at the bias
Nh hd gp VDD VDD pmos_lvt l=20n nfin=8 $ same fins as the stage, starves its rise at the bias
Ni1 injb inj VDD VDD pmos_lvt l=20n nfin=2 $ two fins drive the header coupling
Ni2 injb inj VSS VSS nmos_lvt l=20n nfin=2 $ same as the pmos
Ccn inj gn {3f*cscale} $ several times the footer gate, so most of the swing of inj reaches it
Ccp injb gp {3f*cscale} $ as the footer coupling

* bias from a replica stage
* A resistor here would move the free-running frequency against the dco's by its own
* spread, so each bias current comes from a ring device held fully on.
Nrp bn VSS VDD VDD pmos_lvt l=20n nfin=1 $ ring pull-up held on, its current follows the ring's drive
Nrn bn bn VSS VSS nmos_lvt l=20n nfin=3 $ diode, three fins put twice the free-running frequency within 0.1 half range of the lock centre
Rgn bn gn {250k*rscale} $ about 1 ns with the gate, the gate sits at its running average
Nrn2 bp VDD VSS VSS nmos_lvt l=20n nfin=1 $ ring pull-down held on, its current follows the ring's drive
Nrp2 bp bp VDD VDD pmos_lvt l=20n nfin=3 $ diode, as the footer's
Rgp bp gp {250k*rscale} $ as the footer

* code line drivers, one fin for every unit a line serves, as in the dco
Ncb0_p code_bar0 code0 VDD VDD pmos_lvt l=20n nfin=3 $ fanout 16
Ncb0_n code_bar0 code0 VSS VSS nmos_lvt l=20n nfin=3 $ fanout 16
Ncl0_p line0 code_bar0 VDD VDD pmos_lvt l=20n nfin=51 $ 51 units
Ncl0_n line0 code_bar0 VSS VSS nmos_lvt l=20n nfin=51 $ 51 units
Ncb1_p code_bar1 code1 VDD VDD pmos_lvt l=20n nfin=6 $ fanout 16
Ncb1_n code_bar1 code1 VSS VSS nmos_lvt l=20n nfin=6 $ fanout 16
Ncl1_p line1 code_bar1 VDD VDD pmos_lvt l=20n nfin=102 $ 102 units
Ncl1_n line1 code_bar1 VSS VSS nmos_lvt l=20n nfin=102 $ 102 units
Ncb2_p code_bar2 code2 VDD VDD pmos_lvt l=20n nfin=13 $ fanout 16
Ncb2_n code_bar2 code2 VSS VSS nmos_lvt l=20n nfin=13 $ fanout 16
Ncl2_p line2 code_bar2 VDD VDD pmos_lvt l=20n nfin=204 $ 204 units
Ncl2_n line2 code_bar2 VSS VSS nmos_lvt l=20n nfin=204 $ 204 units
Ncb3_p code_bar3 code3 VDD VDD pmos_lvt l=20n nfin=26 $ fanout 16
Ncb3_n code_bar3 code3 VSS VSS nmos_lvt l=20n nfin=26 $ fanout 16
Ncl3_p line3 code_bar3 VDD VDD pmos_lvt l=20n nfin=408 $ 408 units
Ncl3_n line3 code_bar3 VSS VSS nmos_lvt l=20n nfin=408 $ 408 units

* switched load, binary, the same units on every node
Xb0_1 n1 line0 VSS varactor nfin=17 $ lsb, one code step is two dco band steps at tt
Xb0_2 n2 line0 VSS varactor nfin=17 $ as the lsb on n1
Xb0_3 n3 line0 VSS varactor nfin=17 $ as the lsb on n1
Xb1_1 n1 line1 VSS varactor nfin=34 $ twice the lsb
Xb1_2 n2 line1 VSS varactor nfin=34 $ twice the lsb
Xb1_3 n3 line1 VSS varactor nfin=34 $ twice the lsb
Xb2_1 n1 line2 VSS varactor nfin=68 $ four times the lsb
Xb2_2 n2 line2 VSS varactor nfin=68 $ four times the lsb
Xb2_3 n3 line2 VSS varactor nfin=68 $ four times the lsb
Xb3_1 n1 line3 VSS varactor nfin=136 $ eight times the lsb
Xb3_2 n2 line3 VSS varactor nfin=136 $ eight times the lsb
Xb3_3 n3 line3 VSS varactor nfin=136 $ eight times the lsb

* fixed units, always on
Xf_1 n1 VSS VSS varactor nfin=46 $ sets the share of fixed load, so code c sits near band 2c over the whole range
Xf_2 n2 VSS VSS varactor nfin=46 $ as on n1
Xf_3 n3 VSS VSS varactor nfin=46 $ as on n1

* output to the divider clock
No1 ob n2 VDD VDD pmos_lvt l=20n nfin=2 $ small, light load on the ring
No2 ob n2 VSS VSS nmos_lvt l=20n nfin=2 $ same as the pmos
No3 out ob VDD VDD pmos_lvt l=20n nfin=4 $ divider clock buffer and 1 fF of wire
No4 out ob VSS VSS nmos_lvt l=20n nfin=4 $ same as the pmos

* wire loads
Cw_n1 n1 VSS {0.15f*wire}
Cw_n2 n2 VSS {0.15f*wire}
Cw_n3 n3 VSS {0.15f*wire}
Cw_ft ft VSS {0.15f*wire}
Cw_hd hd VSS {0.15f*wire}
Cw_gn gn VSS {0.15f*wire}
Cw_gp gp VSS {0.15f*wire}
Cw_injb injb VSS {0.15f*wire}
Cw_bn bn VSS {0.15f*wire}
Cw_bp bp VSS {0.15f*wire}
Cw_ob ob VSS {0.15f*wire}
Cw_code_bar0 code_bar0 VSS {0.15f*wire}
Cw_code_bar1 code_bar1 VSS {0.15f*wire}
Cw_code_bar2 code_bar2 VSS {0.15f*wire}
Cw_code_bar3 code_bar3 VSS {0.15f*wire}
Cw_line0 line0 VSS {0.15f*wire}
Cw_line1 line1 VSS {0.15f*wire}
Cw_line2 line2 VSS {0.15f*wire}
Cw_line3 line3 VSS {0.15f*wire}
.ends
