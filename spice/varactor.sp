* the MOS varactor unit shared by the DCO banks, the ILFD bank and the TDC and lock-window taps.
* gate on the tuned node, source and drain on the line; a high line turns the unit off
.subckt varactor gate line VSS nfin=1
Nunit line gate line VSS nmos_lvt l=60n nfin={nfin} $ long channel raises the on capacitance, not the off
.ends
