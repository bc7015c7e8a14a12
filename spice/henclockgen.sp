.subckt henclockgen ref_in ref
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ band0 band1 band2 band3 band4
+ icode0 icode1 icode2 icode3
+ n0 n1 n2 n3 sync dco_en
+ dcc0 dcc1 dcc2 dcc3 dcc4 cmp_clk det_rst det_chop
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ in1 in2 cmp_q div divq_i divq_q dco_out spine VDD VSS

* reference path
Xrefbuf ref_in ref VDD VSS refbuf
Xdtc ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 ref_d VDD VSS dtc

* oscillator and dividers
Xdco dco_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ dco_out VDD VSS dco
Xilfd dco_out icode0 icode1 icode2 icode3 ilfd_out VDD VSS ilfd
Xdiv ilfd_out n0 n1 n2 n3 sync div divq_i divq_q VDD VSS tspc_div

* phase detection
Xtdc div ref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 VDD VSS tdc
Xwindow ref_d tap8 in1 in2 VDD VSS ld_window

* output path
Xdcc dco_out dcc0 dcc1 dcc2 dcc3 dcc4 dcc_out VDD VSS dcc
Xoutbuf dcc_out spine VDD VSS outbuf
Xdet spine spine det_rst det_chop det_p det_n VDD VSS duty_det
Xcmp cmp_clk det_p det_n cmp_q VDD VSS strongarm

* wires between blocks
Cw_ref ref VSS {1f*wire}
Cw_ref_d ref_d VSS {1f*wire}
Cw_dco_out dco_out VSS {1f*wire}
Cw_ilfd_out ilfd_out VSS {1f*wire}
Cw_div div VSS {1f*wire}
Cw_divq_i divq_i VSS {1f*wire}
Cw_divq_q divq_q VSS {1f*wire}
Cw_tap8 tap8 VSS {1f*wire}
Cw_in1 in1 VSS {1f*wire}
Cw_in2 in2 VSS {1f*wire}
Cw_dcc_out dcc_out VSS {1f*wire}
Cw_det_p det_p VSS {1f*wire}
Cw_det_n det_n VSS {1f*wire}
Cw_cmp_q cmp_q VSS {1f*wire}
Cw_q0 q0 VSS {1f*wire}
Cw_q1 q1 VSS {1f*wire}
Cw_q2 q2 VSS {1f*wire}
Cw_q3 q3 VSS {1f*wire}
Cw_q4 q4 VSS {1f*wire}
Cw_q5 q5 VSS {1f*wire}
Cw_q6 q6 VSS {1f*wire}
Cw_q7 q7 VSS {1f*wire}
Cw_q8 q8 VSS {1f*wire}
Cw_q9 q9 VSS {1f*wire}
Cw_q10 q10 VSS {1f*wire}
Cw_q11 q11 VSS {1f*wire}
Cw_q12 q12 VSS {1f*wire}
Cw_q13 q13 VSS {1f*wire}
Cw_q14 q14 VSS {1f*wire}
Cw_q15 q15 VSS {1f*wire}

.ends
