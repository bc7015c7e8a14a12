* gate on the tuned node, source and drain on the line. a high line turns the unit off
.subckt varactor gate line VSS nfin=1
Nunit line gate line VSS nmos_lvt l=60n nfin={nfin} $ the long channel raises the on capacitance and leaves the off capacitance, so the unit tunes by about 4
.ends
