.subckt strongarm clk inp inn q VDD VSS

* input pair and tail
Ntail tail clk VSS VSS nmos_lvt l=20n nfin=8 $ a third of the input pair, decides 0.1 mv well inside half a reference cycle
Ninp dp inp tail VSS nmos_slvt l=20n nfin=24 $ 8.7 mv offset sigma for the pair, about 1.2 % of duty; slvt for headroom at a 0.35 v common mode
Ninn dn inn tail VSS nmos_slvt l=20n nfin=24 $ as Ninp

* cross-coupled latch
Nlnp op on dp VSS nmos_lvt l=20n nfin=6 $ regeneration; the input pair's gain divides its offset
Nlnn on op dn VSS nmos_lvt l=20n nfin=6 $ as Nlnp
Nlpp op on VDD VDD pmos_lvt l=20n nfin=4 $ regeneration
Nlpn on op VDD VDD pmos_lvt l=20n nfin=4 $ as Nlpp

* precharge while clk is low
Nrop op clk VDD VDD pmos_lvt l=20n nfin=2 $ precharges within the low half of the reference cycle
Nron on clk VDD VDD pmos_lvt l=20n nfin=2 $ as Nrop
Nrdp dp clk VDD VDD pmos_lvt l=20n nfin=2 $ clears the input pair drains so no decision carries over
Nrdn dn clk VDD VDD pmos_lvt l=20n nfin=2 $ as Nrdp

* latch node buffers
* the sr latch loads op and on unequally in its two states, which gave several mv of hysteresis, so it sits behind inverters
Nbpn sp op VSS VSS nmos_lvt l=20n nfin=1 $ minimum size, equal load on both latch nodes
Nbpp sp op VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Nbnn sn on VSS VSS nmos_lvt l=20n nfin=1 $ as Nbpn
Nbnp sn on VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos

* sr latch of two nors, holds q while both latch nodes are precharged high
Nsp1 qs sn sx VDD pmos_lvt l=20n nfin=2 $ series pmos, twice the nmos
Nsp2 sx qr VDD VDD pmos_lvt l=20n nfin=2 $ series pmos
Nsn1 qs sn VSS VSS nmos_lvt l=20n nfin=1 $ minimum size
Nsn2 qs qr VSS VSS nmos_lvt l=20n nfin=1 $ minimum size
Nrp1 qr sp rx VDD pmos_lvt l=20n nfin=2 $ mirror of Nsp1
Nrp2 rx qs VDD VDD pmos_lvt l=20n nfin=2 $ mirror of Nsp2
Nrn1 qr sp VSS VSS nmos_lvt l=20n nfin=1 $ mirror of Nsn1
Nrn2 qr qs VSS VSS nmos_lvt l=20n nfin=1 $ mirror of Nsn2

* output
Nqn q qr VSS VSS nmos_lvt l=20n nfin=2 $ drives about 2 fF of logic input and wire
Nqp q qr VDD VDD pmos_lvt l=20n nfin=2 $ as the nmos

* wire loads
Cw_tail tail VSS {0.15f*wire}
Cw_dp dp VSS {0.15f*wire}
Cw_dn dn VSS {0.15f*wire}
Cw_op op VSS {0.15f*wire}
Cw_on on VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
Cw_sn sn VSS {0.15f*wire}
Cw_qs qs VSS {0.15f*wire}
Cw_qr qr VSS {0.15f*wire}
Cw_sx sx VSS {0.15f*wire}
Cw_rx rx VSS {0.15f*wire}
.ends
