* dtc: digital-to-time converter in the reference path, delay = base + code x lsb

* eight inverter stages, each loaded by the shared varactor unit with its gate on the stage
* output and its line on a code line, as the tdc's stage is. a low line turns the unit on, so
* each code line is the inverse of its code bit through its own buffer. the stages are nine
* times as wide as the tdc's, with as many more units: the noise power of such a chain goes as
* its delay over its drive, and eight-fin stages gave 300 fs at full code. s8 is three times as
* wide as the others, because the output inverter's noise goes as the slope of its input
*
* bit placement: bits 3 to 9 are split evenly over all eight stages (38 x 2^k / 8 fins a
* stage), so every bit sees the same mix of rising and falling stage edges, of input slews and
* of stage mismatch, and the delay moves with the total fin count alone. bits 0 to 2 are too
* small to split eight ways and sit on s3 to s6, each bit half on a rising and half on a
* falling output, because a unit on a falling output adds about half again the delay of one
* on a rising output. a fin there weighs more than the eight-way average (with 36 fins an lsb
* the carry at 7 to 8 came out at 0.67 lsb at tt, and the wide s8 weighs less), so bits 0 to 2
* have 34 fins an lsb instead of 38. bits 7, 8 and 9 carry 8, 16 and 32 fins a stage more than
* binary (64, 128 and 256 fins in all), so every carry at a multiple of 128 steps up by 102
* fins (2.7 lsb) nominally and stays positive against the mismatch of the 4,928 to 19,712 fins
* of the arriving bit. the cost is a gap of 1.7 lsb at those carries
*
* code-line coupling: an on unit couples its stage edge into its line, and the line's other
* units and its decoupling capacitor hold it. the decoupling makes one instance 1/16 of the
* capacitance that holds its line, the same share for split and unsplit bits, so the coupling
* lowers every unit's weight alike
.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 out VDD VSS

* input buffer
Nin_n n0 in VSS VSS nmos_lvt l=20n nfin=36 $ a fanout of 4 into the first stage, and about the load on ref of the 16 samplers it drove before
Nin_p n0 in VDD VDD pmos_lvt l=20n nfin=36 $ matches nin_n

* loaded stages, odd outputs rise with in
Nn1 s1 n0 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np1 s1 n0 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn2 s2 s1 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np2 s2 s1 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn3 s3 s2 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np3 s3 s2 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn4 s4 s3 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np4 s4 s3 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn5 s5 s4 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np5 s5 s4 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn6 s6 s5 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np6 s6 s5 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn7 s7 s6 VSS VSS nmos_lvt l=20n nfin=72 $ wide, so the noise charge over the slow edge stays small against the drive
Np7 s7 s6 VDD VDD pmos_lvt l=20n nfin=72 $ matches the nmos drive
Nn8 s8 s7 VSS VSS nmos_lvt l=20n nfin=216 $ three times as wide, so s8 gives the output inverter a fast input
Np8 s8 s7 VDD VDD pmos_lvt l=20n nfin=216 $ matches the nmos drive

* output inverter
Nout_n out s8 VSS VSS nmos_lvt l=20n nfin=144 $ wide, so its current at the crossing of the slow s8 edge keeps its noise small
Nout_p out s8 VDD VDD pmos_lvt l=20n nfin=144 $ matches nout_n

* bit 0
Xv0_4 s4 l0 VSS varactor nfin=17 $ half of bit 0, one rising and one falling output
Xv0_5 s5 l0 VSS varactor nfin=17 $ half of bit 0, one rising and one falling output

* bit 1
Xv1_4 s4 l1 VSS varactor nfin=34 $ half of bit 1, as bit 0
Xv1_5 s5 l1 VSS varactor nfin=34 $ half of bit 1, as bit 0

* bit 2
Xv2_3 s3 l2 VSS varactor nfin=34 $ a quarter of bit 2, two rising and two falling outputs
Xv2_4 s4 l2 VSS varactor nfin=34 $ a quarter of bit 2, two rising and two falling outputs
Xv2_5 s5 l2 VSS varactor nfin=34 $ a quarter of bit 2, two rising and two falling outputs
Xv2_6 s6 l2 VSS varactor nfin=34 $ a quarter of bit 2, two rising and two falling outputs

* bit 3
Xv3_1 s1 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_2 s2 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_3 s3 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_4 s4 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_5 s5 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_6 s6 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_7 s7 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8
Xv3_8 s8 l3 VSS varactor nfin=38 $ 38 x 2^3 / 8

* bit 4
Xv4_1 s1 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_2 s2 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_3 s3 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_4 s4 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_5 s5 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_6 s6 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_7 s7 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8
Xv4_8 s8 l4 VSS varactor nfin=76 $ 38 x 2^4 / 8

* bit 5
Xv5_1 s1 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_2 s2 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_3 s3 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_4 s4 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_5 s5 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_6 s6 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_7 s7 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8
Xv5_8 s8 l5 VSS varactor nfin=152 $ 38 x 2^5 / 8

* bit 6
Xv6_1 s1 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_2 s2 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_3 s3 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_4 s4 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_5 s5 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_6 s6 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_7 s7 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8
Xv6_8 s8 l6 VSS varactor nfin=304 $ 38 x 2^6 / 8

* bit 7
Xv7_1 s1 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_2 s2 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_3 s3 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_4 s4 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_5 s5 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_6 s6 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_7 s7 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin
Xv7_8 s8 l7 VSS varactor nfin=616 $ 38 x 2^7 / 8 plus 8 for the carry margin

* bit 8
Xv8_1 s1 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_2 s2 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_3 s3 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_4 s4 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_5 s5 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_6 s6 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_7 s7 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin
Xv8_8 s8 l8 VSS varactor nfin=1232 $ 38 x 2^8 / 8 plus 16 for the carry margin

* bit 9
Xv9_1 s1 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_2 s2 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_3 s3 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_4 s4 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_5 s5 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_6 s6 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_7 s7 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin
Xv9_8 s8 l9 VSS varactor nfin=2464 $ 38 x 2^9 / 8 plus 32 for the carry margin

* code-line buffers, one fin for 32 unit fins, so each line settles within the 2 ns after ref falls
Nl0_n l0 code0 VSS VSS nmos_lvt l=20n nfin=1 $ minimum, 34 unit fins
Nl0_p l0 code0 VDD VDD pmos_lvt l=20n nfin=1 $ minimum, 34 unit fins
Nl1_n l1 code1 VSS VSS nmos_lvt l=20n nfin=2 $ 68 unit fins
Nl1_p l1 code1 VDD VDD pmos_lvt l=20n nfin=2 $ 68 unit fins
Nl2_n l2 code2 VSS VSS nmos_lvt l=20n nfin=4 $ 136 unit fins
Nl2_p l2 code2 VDD VDD pmos_lvt l=20n nfin=4 $ 136 unit fins
Nl3_n l3 code3 VSS VSS nmos_lvt l=20n nfin=10 $ 304 unit fins
Nl3_p l3 code3 VDD VDD pmos_lvt l=20n nfin=10 $ 304 unit fins
Nl4_n l4 code4 VSS VSS nmos_lvt l=20n nfin=19 $ 608 unit fins
Nl4_p l4 code4 VDD VDD pmos_lvt l=20n nfin=19 $ 608 unit fins
Nl5_n l5 code5 VSS VSS nmos_lvt l=20n nfin=38 $ 1216 unit fins
Nl5_p l5 code5 VDD VDD pmos_lvt l=20n nfin=38 $ 1216 unit fins
Nl6_n l6 code6 VSS VSS nmos_lvt l=20n nfin=76 $ 2432 unit fins
Nl6_p l6 code6 VDD VDD pmos_lvt l=20n nfin=76 $ 2432 unit fins
Nl7_n l7 code7 VSS VSS nmos_lvt l=20n nfin=154 $ 4928 unit fins
Nl7_p l7 code7 VDD VDD pmos_lvt l=20n nfin=154 $ 4928 unit fins
Nl8_n l8 code8 VSS VSS nmos_lvt l=20n nfin=308 $ 9856 unit fins
Nl8_p l8 code8 VDD VDD pmos_lvt l=20n nfin=308 $ 9856 unit fins
Nl9_n l9 code9 VSS VSS nmos_lvt l=20n nfin=616 $ 19712 unit fins
Nl9_p l9 code9 VDD VDD pmos_lvt l=20n nfin=616 $ 19712 unit fins

* line decoupling, one instance 1/16 of what holds its line, at about 0.15 fF a unit fin
Cd0 l0 VSS {35.7f*cscale}
Cd1 l1 VSS {71.4f*cscale}
Cd2 l2 VSS {61.2f*cscale}
Cd3 l3 VSS {45.6f*cscale}
Cd4 l4 VSS {91.2f*cscale}
Cd5 l5 VSS {182.4f*cscale}
Cd6 l6 VSS {364.8f*cscale}
Cd7 l7 VSS {739.2f*cscale}
Cd8 l8 VSS {1478f*cscale}
Cd9 l9 VSS {2957f*cscale}

* wire
Cw_n0 n0 VSS {0.15f*wire}
Cw_s1 s1 VSS {0.15f*wire}
Cw_s2 s2 VSS {0.15f*wire}
Cw_s3 s3 VSS {0.15f*wire}
Cw_s4 s4 VSS {0.15f*wire}
Cw_s5 s5 VSS {0.15f*wire}
Cw_s6 s6 VSS {0.15f*wire}
Cw_s7 s7 VSS {0.15f*wire}
Cw_s8 s8 VSS {0.15f*wire}
Cw_l0 l0 VSS {0.15f*wire}
Cw_l1 l1 VSS {0.15f*wire}
Cw_l2 l2 VSS {0.15f*wire}
Cw_l3 l3 VSS {0.15f*wire}
Cw_l4 l4 VSS {0.15f*wire}
Cw_l5 l5 VSS {0.15f*wire}
Cw_l6 l6 VSS {0.15f*wire}
Cw_l7 l7 VSS {0.15f*wire}
Cw_l8 l8 VSS {0.15f*wire}
Cw_l9 l9 VSS {0.15f*wire}
.ends
