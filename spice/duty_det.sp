.subckt duty_det clk clkb rst chop outp outn VDD VSS

* control buffers
Nchn chb chop VSS VSS nmos_lvt l=20n nfin=1 $ static during a decision
Nchp chb chop VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Ncdn chd chb VSS VSS nmos_lvt l=20n nfin=1 $ second phase for the gates
Ncdp chd chb VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Nrbn rsb rst VSS VSS nmos_lvt l=20n nfin=1 $ one fin, reset edges are not timed
Nrbp rsb rst VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Nrdn rsd rsb VSS VSS nmos_lvt l=20n nfin=1 $ second phase
Nrdp rsd rsb VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos

* first pole and the mid-supply reference, all with a 4 k source resistance
Rsp clk sp {4k*rscale} $ 0.2 ns with Csp
Rsn clkb sn {4k*rscale} $ as Rsp
Csp sp VSS {50f*cscale} $ as Rsp
Csn sn VSS {50f*cscale} $ as Csp
Rrh VDD mid {8k*rscale} $ twice Rsp, so the divider has the source resistance of Rsp
Rrl mid VSS {8k*rscale} $ as Rrh, mid sits at half the supply
Cmid mid VSS {50f*cscale} $ same pole as sp, so a chop swap sees equal sources

* input swap
* chop low: outp follows clk and outn the reference. chop high: outp follows the reference and outn clkb.
Nsgpn sp chb ap VSS nmos_slvt l=20n nfin=4 $ about 4 k with Nsgpp; an rvt gate at half the supply leaves near 100 k
Nsgpp sp chd ap VDD pmos_slvt l=20n nfin=4 $ as the nmos
Nrfpn mid chd ap VSS nmos_slvt l=20n nfin=4 $ same switch in the reference path
Nrfpp mid chb ap VDD pmos_slvt l=20n nfin=4 $ as the nmos
Nrfnn mid chb an VSS nmos_slvt l=20n nfin=4 $ as Nrfpn
Nrfnp mid chd an VDD pmos_slvt l=20n nfin=4 $ as Nrfpp
Nsgnn sn chd an VSS nmos_slvt l=20n nfin=4 $ as Nsgpn
Nsgnp sn chb an VDD pmos_slvt l=20n nfin=4 $ as Nsgpp

* second and third poles
* three poles near 0.2 ns, each stage three times the impedance of the one before so they
* barely load each other. they leave about 0.6 mv of 8 ghz ripple at the comparator and
* settle a code step to about 1 % in the 2 ns between a code change and the next decision
Rap ap bp {8k*rscale} $ 12 k with the switch
Ran an bn {8k*rscale} $ as Rap
Cbp bp VSS {16f*cscale} $ 0.2 ns with Rap and the switch
Cbn bn VSS {16f*cscale} $ as Cbp
Rbp bp outp {36k*rscale} $ 0.2 ns with Cop and the comparator input
Rbn bn outn {36k*rscale} $ as Rbp
Cop outp VSS {3f*cscale} $ about 2.5 fF more in the comparator input and the wire
Con outn VSS {3f*cscale} $ as Cop
Nrsn outp rsd outn VSS nmos_rvt l=20n nfin=2 $ equalises the outputs while the search is idle
Nrsp outp rsb outn VDD pmos_rvt l=20n nfin=2 $ as the nmos

* wire loads
Cw_chb chb VSS {0.15f*wire}
Cw_chd chd VSS {0.15f*wire}
Cw_rsb rsb VSS {0.15f*wire}
Cw_rsd rsd VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
Cw_sn sn VSS {0.15f*wire}
Cw_mid mid VSS {0.15f*wire}
Cw_ap ap VSS {0.15f*wire}
Cw_an an VSS {0.15f*wire}
Cw_bp bp VSS {0.15f*wire}
Cw_bn bn VSS {0.15f*wire}
.ends
