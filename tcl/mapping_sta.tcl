# ---------------------------------------------------------------------------
# mapping_sta.tcl: OpenSTA worst path of a mapped design
# ---------------------------------------------------------------------------

read_liberty $::env(GAPIN_LIBERTY)
read_verilog $::env(GAPIN_NETLIST)
link_design  $::env(GAPIN_TOP)

# the design's clock, or a virtual one for a design without flops
set clock $::env(GAPIN_CLOCK)
if {$clock ne ""} {
  create_clock -name clock -period $::env(GAPIN_PERIOD) [get_ports $clock]
} else {
  create_clock -name clock -period $::env(GAPIN_PERIOD)
}
set_input_delay  $::env(GAPIN_IO_DELAY) -clock clock [all_inputs -no_clocks]
set_output_delay $::env(GAPIN_IO_DELAY) -clock clock [all_outputs]

# OpenSTA warns here of an unclocked flop, an unconstrained endpoint or a port
# without delay, and gapin.mapping fails on the warning
check_setup -verbose

# The reset paths run from the rst_n port straight to the flops' RESET_B pins, a
# group of their own with nothing to time, so only the clock's group is reported.
report_checks -path_delay max -path_group clock -format json > $::env(GAPIN_REPORT)
