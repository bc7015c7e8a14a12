* refbuf: reference buffer for the tdc samplers, the lock window and the logic

.subckt refbuf ref_in ref VDD VSS

* first buffer, as the kit's two-fin buffer in lvt for sharper edges at the samplers
Nn1 r1 ref_in VSS VSS nmos_lvt l=20n nfin=2 $ kit buffer input, small load on the pad route
Np1 r1 ref_in VDD VDD pmos_lvt l=20n nfin=2 $ kit buffer input
Nn2 r2 r1 VSS VSS nmos_lvt l=20n nfin=6 $ kit buffer output
Np2 r2 r1 VDD VDD pmos_lvt l=20n nfin=6 $ kit buffer output

* second buffer, as the kit's four-fin buffer
Nn3 r3 r2 VSS VSS nmos_lvt l=20n nfin=4 $ kit buffer input
Np3 r3 r2 VDD VDD pmos_lvt l=20n nfin=4 $ kit buffer input
Nn4 ref r3 VSS VSS nmos_lvt l=20n nfin=12 $ the dtc input (36 and 36 fins of gate), the bridge and wire, about the 8 fF of the samplers it once drove
Np4 ref r3 VDD VDD pmos_lvt l=20n nfin=12 $ same load

Cw_r1 r1 VSS {0.15f*wire}
Cw_r2 r2 VSS {0.15f*wire}
Cw_r3 r3 VSS {0.15f*wire}
.ends
