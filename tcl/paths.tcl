# ---------------------------------------------------------------------------
# paths.tcl: OpenSTA arrivals of the timed paths
# ---------------------------------------------------------------------------

read_liberty $::env(GAPIN_LIBERTY)
read_verilog $::env(GAPIN_NETLIST)
link_design  $::env(GAPIN_TOP)
read_sdc     $::env(GAPIN_SDC)

# max and min arrival for each input edge, one JSON report each
set out $::env(GAPIN_OUT)
foreach {name from to} $::env(GAPIN_PATHS) {
  foreach kind {max min} {
    foreach edge {rise fall} {
      report_checks -unconstrained -path_delay $kind -${edge}_from [get_ports $from] \
        -to [get_ports $to] -format json > $out/${name}_${kind}_${edge}.json
    }
  }
}
