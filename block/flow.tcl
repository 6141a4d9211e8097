# Register bank place and route

# Run from the project's root: openroad -no_init -exit block/flow.tcl
set start [clock milliseconds]
set out [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "build/block"}]
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 1}]
set utilisation [expr {[info exists ::env(BLOCK_UTILISATION)] ? $::env(BLOCK_UTILISATION) : 60}]
set_thread_count $cores

package require yaml
set template [dict get [yaml::yaml2dict -file rules/template.yaml] template]

# Read the kit's technology and the library's abstracts
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/[dict get $template site].lef
foreach lef [lsort [glob lef/*.lef]] {
  if {[file rootname [file tail $lef]] ne [dict get $template site]} {
    read_lef $lef
  }
}
read_verilog $out/bank.v
link_design bank

# Find the tap and the fillers by their LEF class
set tap ""
set fillers {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    switch [$master getType] {
      CORE_WELLTAP { set tap [$master getName] }
      CORE_SPACER { lappend fillers [list [$master getWidth] [$master getName]] }
    }
  }
}
if {$tap eq "" || $fillers eq {}} {
  puts "block: the library has no tap (CORE WELLTAP) or no filler (CORE SPACER)"
  exit 1
}
set fillers [lmap filler [lsort -integer -decreasing -index 0 $fillers] { lindex $filler 1 }]

# Size the core: rows two tap pitches long, as many as the utilisation needs
set micron [[ord::get_db_block] getDbUnitsPerMicron]
set cell_area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set site_width [dict get $template site_width]
set row_height [dict get $template height]
set core_width [expr {ceil(2 * [dict get $template tap_pitch] / $site_width) * $site_width}]
set rows [expr {max(2, int(ceil($cell_area / ($utilisation / 100.0) / $core_width / $row_height)))}]

# Keep the core on the routing tracks: the margins are whole rows and ten sites
set bottom $row_height
set left [expr {10 * $site_width}]
set right [expr {$left + $core_width}]
set top [expr {$bottom + $rows * $row_height}]
initialize_floorplan -site [dict get $template site] \
  -die_area [list 0 0 [expr {$right + $left}] [expr {$top + $bottom}]] \
  -core_area [list $left $bottom $right $top]
make_tracks

# Place a tap at both ends of each row and at most the template's pitch apart
tapcell -tapcell_master $tap -endcap_master $tap -distance [expr {[dict get $template tap_pitch] / 2}]

source block/power.tcl

# Place the cells without the pins, the pins by them, then the cells again. Pins placed first
# land anywhere on the edge and stretch the nets between a port's driver and its latch
set density [expr {min(1.0, $utilisation / 100.0 + 0.1)}]
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density $density
detailed_placement
filler_placement $fillers
check_placement

# Route: the VDDL tracks close Metal2 across every row, so nets cross rows on Metal3 and Metal4
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
set antennas [check_antennas]

write_db $out/bank.odb
write_def $out/bank.def

# Report the block
source block/figures.tcl
set wiring [wiring [ord::get_db_block]]
set core [[ord::get_db_block] getCoreArea]
set die [[ord::get_db_block] getDieArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts [format "block: die %.2f by %.2f um, core %.2f by %.2f um in %d rows" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}] \
  [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}] $rows]
puts [format "block: %.1f um2 of netlist cells in %.1f um2 of core (%.1f %%)" $cell_area $core_area [expr {100 * $cell_area / $core_area}]]
puts [format "block: %d instances, wire length %.1f um, %d vias, %d router violations, %d antenna violations" \
  [llength [[ord::get_db_block] getInsts]] [lindex $wiring 0] [lindex $wiring 1] $violations $antennas]
puts [format "block: wall time %.1f s with %d threads" [expr {([clock milliseconds] - $start) / 1000.0}] $cores]
if {$violations > 0} {
  puts "block: the router left $violations violations, listed in $out/route_drc.rpt"
  exit 1
}
