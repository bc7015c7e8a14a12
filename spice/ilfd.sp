* switched load on one ring node, binary weighted, code high takes its capacitance out
.subckt ilfd_bank n code0 code1 code2 code3 VSS
Nv0 code0 n code0 VSS nmos_lvt l=20n nfin=25 $ lsb, 25 units a node make one code step about two dco band steps
Nv1 code1 n code1 VSS nmos_lvt l=20n nfin=50 $ twice the lsb
Nv2 code2 n code2 VSS nmos_lvt l=20n nfin=100 $ four times the lsb
Nv3 code3 n code3 VSS nmos_lvt l=20n nfin=200 $ eight times the lsb
.ends

.subckt ilfd inj code0 code1 code2 code3 out VDD VSS

* ring, stage one starved by the injection devices
Np1 n1 n3 hd VDD pmos_lvt l=40n nfin=8 $ twice minimum length keeps the bank small at 2.3 to 4.1 GHz
Nn1 n1 n3 ft VSS nmos_lvt l=40n nfin=8 $ same as the pmos, near-equal rise and fall
Np2 n2 n1 VDD VDD pmos_lvt l=40n nfin=8 $ as stage one
Nn2 n2 n1 VSS VSS nmos_lvt l=40n nfin=8 $ as stage one
Np3 n3 n2 VDD VDD pmos_lvt l=40n nfin=8 $ as stage one
Nn3 n3 n2 VSS VSS nmos_lvt l=40n nfin=8 $ as stage one
Nf ft gn VSS VSS nmos_lvt l=20n nfin=8 $ at its bias, cuts the fall current of n1 to about a third
Nh hd gp VDD VDD pmos_lvt l=20n nfin=8 $ at its bias, cuts the rise current of n1 to about a third

* injection
* The header is driven from the inverted input, so at divide-by-2 both edges of n1 are
* pulled toward the same input phase. The ring still locks as divide-by-3 near three
* times its free-running frequency.
Ni1 injb inj VDD VDD pmos_lvt l=20n nfin=2 $ two fins drive the header coupling
Ni2 injb inj VSS VSS nmos_lvt l=20n nfin=2 $ same as the pmos
Ccn inj gn {3f*cscale} $ several times the footer gate, so the gate swings about 0.6 V
Ccp injb gp {3f*cscale} $ as the footer coupling

* bias at the running average of each gate
Rn VDD bn {8.7k*rscale} $ 36 uA centres the lock range on twice the free-running frequency
Nbn bn bn VSS VSS nmos_lvt l=20n nfin=4 $ puts bn near 0.39 V at tt
Rgn bn gn {250k*rscale} $ about 1 ns with the gate, so the bias recovers soon after the dco stops
Rp bp VSS {8.7k*rscale} $ as the footer bias
Nbp bp bp VDD VDD pmos_lvt l=20n nfin=4 $ puts bp near 0.29 V at tt
Rgp bp gp {250k*rscale} $ as the footer

* switched load
Xb1 n1 code0 code1 code2 code3 VSS ilfd_bank
Xb2 n2 code0 code1 code2 code3 VSS ilfd_bank
Xb3 n3 code0 code1 code2 code3 VSS ilfd_bank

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
.ends
