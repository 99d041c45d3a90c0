# ---------------------------------------------------------------------------
# mapping_yosys.tcl: Yosys mapping of a design to one library
# ---------------------------------------------------------------------------

set liberty $::env(GAPIN_LIBERTY)
set top     $::env(GAPIN_TOP)

# Yosys keys its SCL cache on the library path and a whole-second mtime, so a
# library rewritten within a second would be mapped from the old cells. ABC
# reads the Liberty itself on every run instead.
yosys libcache -scl -disable

# library cells as blackboxes, so that hierarchy -check knows them
yosys read_liberty -lib $liberty
yosys read_verilog $::env(GAPIN_DESIGN)
yosys synth -top $top

# technology mapping
yosys abc -liberty $liberty
yosys opt_clean -purge

# library cells only
yosys hierarchy -check -top $top
yosys select -assert-none {t:$*}

yosys tee -q -o $::env(GAPIN_STAT) stat -json
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(GAPIN_NETLIST)
