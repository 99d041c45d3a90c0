# ---------------------------------------------------------------------------
# mapping_sta.tcl: OpenSTA worst path of a mapped design
# ---------------------------------------------------------------------------

read_liberty $::env(GAPIN_LIBERTY)
read_verilog $::env(GAPIN_NETLIST)
link_design  $::env(GAPIN_TOP)

# virtual clock
create_clock -name virtual -period $::env(GAPIN_PERIOD)
set_input_delay  $::env(GAPIN_IO_DELAY) -clock virtual [all_inputs]
set_output_delay $::env(GAPIN_IO_DELAY) -clock virtual [all_outputs]

report_checks -path_delay max -format json > $::env(GAPIN_REPORT)
