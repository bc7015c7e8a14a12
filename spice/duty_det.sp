.subckt duty_det clk clkb rst chop outp outn VDD VSS

* control buffers
Nchn chb chop VSS VSS nmos_lvt l=20n nfin=1 $ static during a measurement
Nchp chb chop VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Ncdn chd chb VSS VSS nmos_lvt l=20n nfin=1 $ second phase for the gates
Ncdp chd chb VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Nrbn rsb rst VSS VSS nmos_lvt l=20n nfin=1 $ one fin, reset edges are not timed
Nrbp rsb rst VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos
Nrdn rsd rsb VSS VSS nmos_lvt l=20n nfin=1 $ second phase
Nrdp rsd rsb VDD VDD pmos_lvt l=20n nfin=1 $ as the nmos

* sense resistors and the mid-supply reference, all with the same 200 k source resistance
Rsp clk sp {200k*rscale} $ 100 ns with the integrator, ripple under 0.4 mv at 5 GHz
Rsn clkb sn {200k*rscale} $ as Rsp
Rrh VDD mid {400k*rscale} $ twice Rsp, so the divider has the source resistance of Rsp
Rrl mid VSS {400k*rscale} $ as Rrh, mid sits at half the supply

* input swap
* chop low: outp integrates clk and outn the reference. chop high: outp integrates the reference and outn clkb.
Nsgpn sp chb outp VSS nmos_rvt l=20n nfin=2 $ 8 k at mid supply, small against 200 k; rvt for low leakage
Nsgpp sp chd outp VDD pmos_rvt l=20n nfin=2 $ as the nmos
Nrfpn mid chd outp VSS nmos_rvt l=20n nfin=2 $ same switch in the reference path
Nrfpp mid chb outp VDD pmos_rvt l=20n nfin=2 $ as the nmos
Nrfnn mid chb outn VSS nmos_rvt l=20n nfin=2 $ as Nrfpn
Nrfnp mid chd outn VDD pmos_rvt l=20n nfin=2 $ as Nrfpp
Nsgnn sn chd outn VSS nmos_rvt l=20n nfin=2 $ as Nsgpn
Nsgnp sn chb outn VDD pmos_rvt l=20n nfin=2 $ as Nsgpp

* integrators and reset
Cip outp VSS {500f*cscale} $ 100 ns with 200 k, 4.8 mv per percent of duty after 128 ns
Cin outn VSS {500f*cscale} $ as Cip
Nrsn outp rsd outn VSS nmos_rvt l=20n nfin=4 $ 4 k, clears 30 mv to under 0.1 mv within 2 reference cycles
Nrsp outp rsb outn VDD pmos_rvt l=20n nfin=4 $ as the nmos

* wire loads
Cw_chb chb VSS {0.15f*wire}
Cw_chd chd VSS {0.15f*wire}
Cw_rsb rsb VSS {0.15f*wire}
Cw_rsd rsd VSS {0.15f*wire}
Cw_sp sp VSS {0.15f*wire}
Cw_sn sn VSS {0.15f*wire}
Cw_mid mid VSS {0.15f*wire}
.ends
