# LOAD
source [file join [file dirname [info script]] load_routed.tcl]

# DELAYS
# Icarus reads the typical field of each triple, which OpenSTA leaves empty unless asked for it.
if {$::env(KITE_STEP) eq "sdf"} {
  write_sdf -divider . -include_typ -digits 4 $::env(KITE_SDF)
  exit
}

# POWER
if {$::env(KITE_STEP) ne "power"} {
  error "unknown step $::env(KITE_STEP)"
}
read_vcd -scope kite_sar_activity/dut $::env(KITE_VCD)
report_power > $::env(KITE_POWER_REPORT)
report_activity_annotation >> $::env(KITE_POWER_REPORT)
