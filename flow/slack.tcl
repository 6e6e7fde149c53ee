# DESIGN
set_cmd_units -time ns -capacitance pF
read_liberty $::env(MRSS_LIBERTY)
read_verilog $::env(MRSS_NETLIST)
link_design $::env(MRSS_DESIGN)
read_spef $::env(MRSS_SPEF)
report_parasitic_annotation

set ::clock_tree_built 1
read_sdc $::env(MRSS_SDC)

# REPORTS
# A port without a delay or a register without a clock would leave paths out of the figures.
if {![check_setup -verbose]} {
  error "check_setup: the constraints leave paths untimed"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# A design with no timed path reports an infinite slack, which is no figure.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "$name: no timed path ($slack)"
  }
  puts [format "%s = %.4f" $name $slack]
}
