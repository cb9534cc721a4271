# LOAD
source [file join [file dirname [info script]] load_routed.tcl]
set reports $::env(KITE_REPORTS)
set corner $::env(KITE_CORNER)

# SLACK
if {$::env(KITE_REPORT) eq "slack"} {
  set_timing_derate -early -cell_delay 0.95
  set_timing_derate -early -net_delay 0.95
  set_timing_derate -late -cell_delay 1.05
  set_timing_derate -late -net_delay 1.05

  report_checks -path_delay max -format end -group_path_count 20 -endpoint_path_count 1 > $reports/${corner}_setup.rpt
  report_checks -path_delay min -format end -group_path_count 20 -endpoint_path_count 1 > $reports/${corner}_hold.rpt
  report_checks -path_delay max -fields {slew cap fanout} > $reports/${corner}_setup_path.rpt
  report_checks -path_delay min -fields {slew cap fanout} > $reports/${corner}_hold_path.rpt
  exit
}

# POWER
if {$::env(KITE_REPORT) ne "power"} {
  error "unknown report $::env(KITE_REPORT)"
}
report_design_area

read_vcd -scope kite_sar_activity/dut $::env(KITE_VCD_16MHZ)
report_power > $reports/power_16mhz.rpt
report_activity_annotation >> $reports/power_16mhz.rpt

read_vcd -scope kite_sar_activity/dut $::env(KITE_VCD_16MHZ_LOADED)
report_power > $reports/power_16mhz_loaded.rpt
report_activity_annotation >> $reports/power_16mhz_loaded.rpt

# The 125 kS/s mode runs the same sixteen clocks a conversion on a 2 MHz clock. Only the clock
# is redefined, so the port delays of the 16 MHz constraints stay as they are.
create_clock -name CLK -period 500.0 [get_ports CLK]
set_propagated_clock [all_clocks]
read_vcd -scope kite_sar_activity/dut $::env(KITE_VCD_2MHZ)
report_power > $reports/power_2mhz.rpt
report_activity_annotation >> $reports/power_2mhz.rpt
