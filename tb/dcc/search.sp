dcc search at 8 GHz over fixed mismatch samples, and a code sweep of the nominal path
.include @HEADER@
.include @NETLIST@
.include @MISMATCH@

Vsupply vdd 0 {vdd}

* dco at the code nearest 8 GHz
Ven en_s 0 {vdd}
Ren en_s en 1k
@DCO_CODE@
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco_out vdd 0 dco
Cw_dco_out dco_out 0 {1f*wire}

* spine load: 50 fF of wire and a BUFx16f, drawn as its two stages with the extracted
* capacitance of its input net
.subckt spine_load in vdd vss
Cwire in vss {50f*wire}
N1n y in vss vss nmos_rvt l=20n nfin=12
N1p y in vdd vdd pmos_rvt l=20n nfin=12
N2n z y vss vss nmos_rvt l=20n nfin=48
N2p z y vdd vdd pmos_rvt l=20n nfin=48
Cin in vss 0.41f
Cmiller in y 0.30f
Cout z vss 20f
.ends

* reference, reset and start
* ref starts high, so its first falling edge comes at 0.5 ns, and start covers that edge, which
* begins the search. reset is a pulse before it, because verilator sees no falling edge on a
* reset that is low from time zero
Vref ref_a 0 pulse({vdd} 0 0.5n 30p 30p 1.97n 4n)
Vrst rst_a 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 0.25n 0 0.27n {vdd})
Vstart start_a 0 pwl(0 0 0.3n 0 0.32n {vdd} 1n {vdd} 1.02n 0)
abridge [ref_a rst_a start_a] [d_ref d_rst d_start] tobits
.model tobits adc_bridge(in_low=@LOW@ in_high=@HIGH@ rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=@VDD@ t_rise=20p t_fall=20p)

* one search a sample; d_cosim takes the ports in the order vlnggen wrote them, each
* from its most significant bit
alogic [@D_CMP_MSB@ d_start d_rst d_ref]
+ [@D_OUT@] logic
.model logic d_cosim(simulation="@LIBRARY@" delay=10p)
@PATHS@

* nominal path stepped through every code
@SWEEP_CODE@
Xdcc_sweep dco_out sweep0 sweep1 sweep2 sweep3 sweep4 dcc_out_sweep vdd 0 dcc
Xoutbuf_sweep dcc_out_sweep spine_sweep vdd 0 outbuf
Xload_sweep spine_sweep vdd 0 spine_load
Xdet_sweep spine_sweep spine_sweep sweep_rst sweep_chop sweep_p sweep_n vdd 0 duty_det
Vsweep_rst sweep_rst 0 dc {vdd}
Vsweep_chop sweep_chop 0 dc 0
Cw_dcc_out_sweep dcc_out_sweep 0 {1f*wire}
Cw_sweep_p sweep_p 0 {1f*wire}
Cw_sweep_n sweep_n 0 {1f*wire}

.options method=trap
.save @SAVED@
.control
set num_threads=1
* with any xspice a device ngspice cuts trtol from 7 to 1 for the whole deck. the bridges and
* the logic integrate nothing, so the default of every deck without them is restored
set xtrtol=7
tran 1p @STOP@ 0 MAXSTEP uic
wrdata @DATA@ @SAVED@
echo loop_deck_done
.endc
.end
