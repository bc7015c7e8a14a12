current_design hcg_ctrl

# units of the asap7 libraries: ps and fF
set period 4000

create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 50 [get_clocks ref_clk]
set_clock_uncertainty -hold 10 [get_clocks ref_clk]
set_input_transition 20 [get_ports ref_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs -no_clocks]

# tdc, lock window and comparator
# Their samplers are clocked by ref (the comparator through cmp_clk) and decide within tens of
# ps at mV inputs. 800 ps covers a slow decision near metastability and the cmp_clk delay, and
# the logic captures them on the falling edge at 2000 ps.
set analog_inputs [get_ports {q[*] in1 in2 cmp_q}]
set_input_delay -clock ref_clk -max 800 $analog_inputs
set_input_delay -clock ref_clk -min 0 $analog_inputs

# register bus
# The SoC launches on ref and reads reg_read_data, which is combinational from reg_address, in
# the same cycle. A quarter of the period on each side is left for its flops and wiring.
set bus_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock ref_clk -max 1000 $bus_inputs
set_input_delay -clock ref_clk -min 0 $bus_inputs

set bus_outputs [get_ports {reg_read_data[*] locked cal_fail state[*]}]
set_output_delay -clock ref_clk -max 1000 $bus_outputs
set_output_delay -clock ref_clk -min 0 $bus_outputs

# divider quadrature
# divq_i and divq_q have no phase relation to ref and each feeds only the first flop of its
# synchroniser. The bound keeps the two phases within 300 ps of each other at the samplers.
set_input_delay -clock ref_clk 0 [get_ports {divq_i divq_q}]
set_max_delay -ignore_clock_latency 300 -from [get_ports {divq_i divq_q}]
set_false_path -hold -from [get_ports {divq_i divq_q}]

# reset
# rst_n reaches only the two flops of the reset synchroniser, whose release is retimed to ref,
# so its own release keeps a bound and no removal check.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 500 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# codes from the rising edge
# The DCO, ILFD and divider switches must see a new code within 500 ps of ref, an eighth of
# the period, so the loop keeps its one cycle of latency.
set rise_codes [get_ports {fine[*] band[*] ilfd_code[*] n[*] sync dco_en}]
set_output_delay -clock ref_clk -max [expr {$period - 500}] $rise_codes
set_output_delay -clock ref_clk -min 0 $rise_codes

# dcc code, dtc code, detector reset and chop move on the falling edge
# They are launched at 2000 ps and must settle by 2500 ps, which leaves the detector most
# of the low phase before the comparator clocks on the next rising edge, and the DTC's code
# in place long before the next edge of ref enters it.
set fall_codes [get_ports {dcc_code[*] dtc_code[*] det_rst det_chop}]
set_output_delay -clock ref_clk -max [expr {$period / 2 - 500}] $fall_codes
set_output_delay -clock ref_clk -min 0 $fall_codes

# comparator clock
# cmp_clk is ref gated by a flop that changes only while ref is low. Its enable is timed to
# the next rising edge by the zero output delay, and the max delay bounds its edges to 300 ps
# after ref's, which the cmp_q budget allows for.
set_output_delay -clock ref_clk 0 [get_ports cmp_clk]
set_max_delay 300 -from [get_ports ref_clk] -to [get_ports cmp_clk]

# loads
# Code lines carry the input inverters of their blocks, about 0.04 fF a fin, plus 2 fF of
# wire, the doubled load of a net between blocks.
set_load 4 [all_outputs]
set_load 45 [get_ports {band[4]}]
set_load 24 [get_ports {band[3]}]
set_load 13 [get_ports {band[2]}]
set_load 7 [get_ports {band[1]}]
set_load 5 [get_ports {band[0]}]
set_load 24 [get_ports dco_en]
set_load 5 [get_ports {dcc_code[*]}]
set_load 5 [get_ports {dtc_code[*]}]
