dco code sweep, one transient stepping the code, output loaded by the ilfd and the dcc input
.include @header@
.include @netlist@

* supplies
Vdco vdco 0 {vdd}
Vloads vloads 0 {vdd}

* dco with its own supply, so its power is read alone
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdco 0 dco
Cw_out out 0 {1f*wire}

* next stages
* the divider's measured clock input stands for the tspc_div, which the dco does not see
* through the ilfd
Xilfd out icode0 icode1 icode2 icode3 ilfd_out vloads 0 ilfd
Cw_ilfd_out ilfd_out 0 {1f*wire}
Cdiv_clk ilfd_out 0 {0.23f*cscale}

* the dcc's input inverter and the edge driver it feeds, copied from the corner's netlist.
* the rest of the dcc sits behind them. at tt, loading out with all of it moved no frequency
* of the fine deck by more than 1 ppm
@dcc_input@Xdcc out vloads 0 dco_dcc_input

* fixed code of the ilfd
@load_codes@

* enable and the stepped code, each bit through the logic's 1 kOhm
Ven en_s 0 pwl(0 0 50p 0 60p {vdd})
Ren en_s en 1k
@codes@

.options method=trap
.control
set num_threads=1
tran 1p @stop@ 0 MAXSTEP uic
wrdata @data@ v(out) i(vdco)
rusage totiter tranpoints
echo loop_deck_done
.endc
.end
