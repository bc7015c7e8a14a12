.subckt outbuf in out VDD VSS

Nn1 m1 in VSS VSS nmos_lvt l=20n nfin=8 $ fanout about 3 per stage
Np1 m1 in VDD VDD pmos_lvt l=20n nfin=9 $ pmos wider for equal edges
Nn2 m2 m1 VSS VSS nmos_lvt l=20n nfin=24 $ fanout about 3
Np2 m2 m1 VDD VDD pmos_lvt l=20n nfin=28 $ as above
Nn3 out m2 VSS VSS nmos_lvt l=20n nfin=80 $ 100 fF of spine at wire = 2 with edges well inside the half period, since 40 fins at ss doubled the duty error
Np3 out m2 VDD VDD pmos_lvt l=20n nfin=120 $ 1.5 times the nmos so the spine average tracks its duty

* wire loads
Cw_m1 m1 VSS {0.15f*wire}
Cw_m2 m2 VSS {0.15f*wire}
.ends
