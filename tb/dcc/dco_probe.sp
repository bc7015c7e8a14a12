dco at one code, loaded by the dcc
.include @HEADER@
.include @NETLIST@

Vsupply vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
@DCO_CODE@
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco_out vdd 0 dco
Cw_dco_out dco_out 0 {1f*wire}

* the dcc input at code 16
Vcode code_s 0 dc 0
Vcode4 code4_s 0 dc {vdd}
Rcode0 code_s code0 1k
Rcode1 code_s code1 1k
Rcode2 code_s code2 1k
Rcode3 code_s code3 1k
Rcode4 code4_s code4 1k
Xdcc dco_out code0 code1 code2 code3 code4 dcc_out vdd 0 dcc
Cw_dcc_out dcc_out 0 {1f*wire}

.options method=trap
.save v(dco_out)
.control
set num_threads=1
tran 1p @STOP@ 0 MAXSTEP uic
wrdata @DATA@ v(dco_out)
echo loop_deck_done
.endc
.end
