* sample @K@
Xdcc@K@ dco_out code0_@K@ code1_@K@ code2_@K@ code3_@K@ code4_@K@ dcc_out@K@ vdd 0 dcc_@K@
Xoutbuf@K@ dcc_out@K@ spine@K@ vdd 0 outbuf_@K@
Xload@K@ spine@K@ vdd 0 spine_load
Xdet@K@ spine@K@ spine@K@ det_rst@K@ det_chop@K@ det_p@K@ det_n@K@ vdd 0 duty_det_@K@
Xcmp@K@ cmp_clk@K@ det_p@K@ det_n@K@ cmp_q@K@ vdd 0 strongarm_@K@
Cw_dcc_out@K@ dcc_out@K@ 0 {1f*wire}
Cw_det_p@K@ det_p@K@ 0 {1f*wire}
Cw_det_n@K@ det_n@K@ 0 {1f*wire}
Cw_cmp_q@K@ cmp_q@K@ 0 {1f*wire}
Rcode0_@K@ code0_s@K@ code0_@K@ 1k
Rcode1_@K@ code1_s@K@ code1_@K@ 1k
Rcode2_@K@ code2_s@K@ code2_@K@ 1k
Rcode3_@K@ code3_s@K@ code3_@K@ 1k
Rcode4_@K@ code4_s@K@ code4_@K@ 1k
Rcmp_clk@K@ cmp_clk_s@K@ cmp_clk@K@ 1k
Rdet_rst@K@ det_rst_s@K@ det_rst@K@ 1k
Rdet_chop@K@ det_chop_s@K@ det_chop@K@ 1k
Cw_code0_@K@ code0_@K@ 0 {1f*wire}
Cw_code1_@K@ code1_@K@ 0 {1f*wire}
Cw_code2_@K@ code2_@K@ 0 {1f*wire}
Cw_code3_@K@ code3_@K@ 0 {1f*wire}
Cw_code4_@K@ code4_@K@ 0 {1f*wire}
Cw_cmp_clk@K@ cmp_clk@K@ 0 {1f*wire}
Cw_det_rst@K@ det_rst@K@ 0 {1f*wire}
Cw_det_chop@K@ det_chop@K@ 0 {1f*wire}
Rdone@K@ done_s@K@ 0 1meg
abridge@K@ [cmp_q@K@] [d_cmp@K@] tobits
adrive@K@ [d_code0_@K@ d_code1_@K@ d_code2_@K@ d_code3_@K@ d_code4_@K@ d_cmp_clk_@K@ d_det_rst_@K@ d_det_chop_@K@ d_done_@K@]
+ [code0_s@K@ code1_s@K@ code2_s@K@ code3_s@K@ code4_s@K@ cmp_clk_s@K@ det_rst_s@K@ det_chop_s@K@ done_s@K@] drive
