dco impulse sensitivity, charge kicks on the ring nodes at a fixed code
.include @header@
.include @netlist@

* supplies
Vdco vdco 0 {vdd}
Vloads vloads 0 {vdd}

* dco and its next stages, as in the code sweep
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdco 0 dco
Cw_out out 0 {1f*wire}
Xilfd out icode0 icode1 icode2 icode3 ilfd_out vloads 0 ilfd
Cw_ilfd_out ilfd_out 0 {1f*wire}
Cdiv_clk ilfd_out 0 {0.23f*cscale}
@dcc_input@Xdcc out vloads 0 dco_dcc_input

* codes
@load_codes@
Ven en_s 0 pwl(0 0 50p 0 60p {vdd})
Ren en_s en 1k
@codes@

* charge kicks, 2 ps triangles into the ring nodes; the reference run has none
@kicks@

.options method=trap
.control
set num_threads=1
tran 1p @stop@ 0 MAXSTEP uic
wrdata @data@ v(out) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)
rusage totiter tranpoints
echo loop_deck_done
.endc
.end
