.subckt outbuf in out VDD VSS

Nn1 m1 in VSS VSS nmos_lvt l=20n nfin=6 $ fanout about 3 per stage
Np1 m1 in VDD VDD pmos_lvt l=20n nfin=7 $ pmos wider for equal edges
Nn2 m2 m1 VSS VSS nmos_lvt l=20n nfin=16 $ fanout about 3
Np2 m2 m1 VDD VDD pmos_lvt l=20n nfin=19 $ as above
Nn3 out m2 VSS VSS nmos_lvt l=20n nfin=40 $ spine load of about 52 fF
Np3 out m2 VDD VDD pmos_lvt l=20n nfin=60 $ 1.5 times the nmos so the spine average tracks its duty

* wire loads
Cw_m1 m1 VSS {0.15f*wire}
Cw_m2 m2 VSS {0.15f*wire}
.ends
