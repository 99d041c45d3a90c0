# ---------------------------------------------------------------------------
# paths.tcl: OpenSTA arrivals of the timed paths
# ---------------------------------------------------------------------------

read_liberty $::env(GAPIN_LIBERTY)
read_verilog $::env(GAPIN_NETLIST)
link_design  $::env(GAPIN_TOP)
read_sdc     $::env(GAPIN_SDC)

# OpenSTA 3.1.0 merges into a driver pin the slews of arcs that a constant or a
# false when condition has disabled, so a min path can take a slew that no live
# arc gives. Each such arc is disabled again by set_disable_timing, which the
# slew merge honours. The walk uses OpenSTA's own Tcl edge calls.
if {$::env(GAPIN_HOLD_CONSTANTS)} {
  foreach edge [sta::disabled_edges_sorted] {
    if {[$edge is_disabled_constant] && [$edge role] ne "wire"} {
      set_disable_timing $edge
    }
  }
}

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

# register paths from the launch clock pin to the capture data pin, one report
# for each edge of the launch output. The arrival is reported also where the
# capture flop has no setup or hold group, which the build leaves out when its
# table misses between grid points (dfrtp_1 at tt_000C_0v50).
# Without a clock a register path times nothing, and the report is refused.
if {[llength $::env(GAPIN_REGISTERS)] && ![llength [all_clocks]]} {
  puts "error: the register paths have no clock"
}
foreach {name from through to} $::env(GAPIN_REGISTERS) {
  foreach kind {max min} {
    foreach edge {rise fall} {
      report_checks -unconstrained -path_delay $kind -from [get_pins $from] -${edge}_through [get_pins $through] \
        -to [get_pins $to] -format json > $out/${name}_${kind}_${edge}.json
    }
  }
}
