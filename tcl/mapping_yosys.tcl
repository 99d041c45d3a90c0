# ---------------------------------------------------------------------------
# mapping_yosys.tcl: Yosys mapping of a design to one library
# ---------------------------------------------------------------------------

set liberty     $::env(GAPIN_LIBERTY)
set top         $::env(GAPIN_TOP)
set three_state $::env(GAPIN_THREE_STATE_MAP)

# Yosys keys its SCL cache on the library path and a whole-second mtime, so a
# library rewritten within a second would be mapped from the old cells. ABC
# reads the Liberty itself on every run instead.
yosys libcache -scl -disable

# library cells as blackboxes, so that hierarchy -check knows them
yosys read_liberty -lib $liberty
yosys read_verilog $::env(GAPIN_DESIGN)
yosys hierarchy -check -top $top

# three-state drivers
yosys proc
yosys tribuf
yosys synth -top $top

# ABC maps two-state logic only, so the techmap that gapin.mapping writes puts
# the library's three-state cell on each $_TBUF_ first. The default map goes
# along so that an inverted enable reaches ABC as a $_NOT_, not as a coarse
# $not that ABC would leave unmapped.
if {$three_state ne ""} {
    yosys techmap -map +/techmap.v -map $three_state
}
yosys select -assert-none {t:$_TBUF_}

# registers onto the library's flops, before ABC maps the logic between them
if {$::env(GAPIN_FLOPS)} {
    yosys dfflibmap -liberty $liberty
}

# technology mapping
yosys abc -liberty $liberty
yosys opt_clean -purge

# library cells only
yosys hierarchy -check -top $top
yosys select -assert-none {t:$*}

yosys tee -q -o $::env(GAPIN_STAT) stat -json
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(GAPIN_NETLIST)
