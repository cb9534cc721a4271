current_design kite_sar

# CLOCK
set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]

# Every output that drives the analog blocks must settle within this time of the CLK pin edge that
# launches it, because the co-simulated control carries this transport delay.
set logic_budget 2.0

# DRIVERS
# COMP comes from the comparator's output inverter (1u/0.5u), which is close to sg13g2_inv_1.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CLK PD TSEL TLOAD TDI}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports COMP]

# LOADS
# Gate loads use 11.9 fF per um2 of drawn gate at L = 0.13 um. That is the kit's Liberty input
# capacitance of sg13g2_inv_1 at typical (2.87 fF) over its gate area in the kit's CDL
# (0.74 um + 1.12 um by 0.13 um). Wires use 0.173 fF/um, the platform's signal wire RC.
#   SAMPLE    two sample buffers 2u/1u (kite_cdac) and two inverters 1u/0.5u (kite_sampler),
#             9 um of gate, 14 fF, and 210 um of wire to both arrays, 36 fF
#   SAMPLE_T  two inverters 1u/0.5u (kite_sampler), 3 um of gate, 5 fF, and 145 um of wire, 25 fF
#   DP, DN    one data inverter 0.6u/0.3u a bit (kite_cdac_bit), 1.4 fF, and 135 um of wire, 23.6 fF
#   DECIDE    one input 0.5u/0.5u of the latch clock NAND (kite_comparator), 1.5 fF, and
#             105 um of wire, 18.5 fF
#   WAKE      one inverter 1u/0.5u (kite_bias), 2.3 fF, and 100 um of wire, 17.7 fF
#   CODE, DONE  the column bus input, 10 fF
#   TDO       the next column's TDI, 10 fF
set_load 0.050 [get_ports SAMPLE]
set_load 0.030 [get_ports SAMPLE_T]
set_load 0.025 [get_ports {DP[*] DN[*]}]
set_load 0.020 [get_ports {DECIDE WAKE}]
set_load 0.010 [get_ports {CODE[*] DONE TDO}]

# COMPARATOR INPUT
# The latch decides on the falling edge and may take up to half a clock less the logic budget,
# which leaves the logic budget before the next rising edge.
set_input_delay -clock CLK -clock_fall -max [expr {$clk_period / 2 - $logic_budget}] [get_ports COMP]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports COMP]

# POWER-DOWN
# PD is an asynchronous reset released through the two-flop synchroniser, and WAKE = !PD && !woken
# is asynchronous from PD too, so no path from PD is timed.
set_input_delay -clock CLK 0.0 [get_ports PD]
set_false_path -from [get_ports PD]

# ANALOG OUTPUTS
set analog_outputs [get_ports {DP[*] DN[*] SAMPLE_T DECIDE WAKE}]
set_output_delay -clock CLK -max [expr {$clk_period - $logic_budget}] $analog_outputs
set_output_delay -clock CLK -min 0.0 $analog_outputs

# SAMPLE is SAMPLE_T OR a flop on the falling edge, so it is launched by both edges. Each edge gets
# its own output delay, and the pairing of one edge with the other's delay is false.
set_output_delay -clock CLK -max [expr {$clk_period - $logic_budget}] [get_ports SAMPLE]
set_output_delay -clock CLK -min 0.0 [get_ports SAMPLE]
set_output_delay -clock CLK -clock_fall -add_delay -max [expr {$clk_period - $logic_budget}] [get_ports SAMPLE]
set_output_delay -clock CLK -clock_fall -add_delay -min 0.0 [get_ports SAMPLE]
set_false_path -rise_from [get_clocks CLK] -through [get_ports SAMPLE] -fall_to [get_clocks CLK]
set_false_path -fall_from [get_clocks CLK] -through [get_ports SAMPLE] -rise_to [get_clocks CLK]

# COLUMN BUS
# The bus takes CODE and DONE on the next rising edge, with 10 ns for its own wire and setup.
set_output_delay -clock CLK -max 10.0 [get_ports {CODE[*] DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {CODE[*] DONE}]

# TABLE PINS
# TSEL and TLOAD come from the chip's control with 10 ns of its own delay. TDI is the previous
# column's TDO, launched by that column's falling-edge stage, so it is timed from the falling edge
# and has half a clock of hold margin. TDO in turn leaves on the falling edge and must reach the
# next column's TDI within 10 ns of that column's rising edge.
set_input_delay -clock CLK -max 10.0 [get_ports {TSEL TLOAD}]
set_input_delay -clock CLK -min 0.0 [get_ports {TSEL TLOAD}]
set_input_delay -clock CLK -clock_fall -max 10.0 [get_ports TDI]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports TDI]
set_output_delay -clock CLK -max 10.0 [get_ports TDO]
set_output_delay -clock CLK -min 0.0 [get_ports TDO]
