# Register bank netlist and D-net extraction

# Run from the project's root: openroad -no_init -exit block/d_check.tcl
set odb [expr {[info exists ::env(D_CHECK_ODB)] ? $::env(D_CHECK_ODB) : "build/block/bank.odb"}]
set out [expr {[info exists ::env(D_CHECK_DIR)] ? $::env(D_CHECK_DIR) : "build/d_check"}]
set rules $::env(PDK_ROOT)/$::env(PDK)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
if {![file exists $rules]} {
  puts "d_check: there is no OpenRCX rules file $rules"
  exit 1
}
file mkdir $out

read_db $odb
set block [ord::get_db_block]

# Leave out the cells that have no Liberty group
set physical {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    switch -glob [$master getType] {
      CORE_WELLTAP - CORE_SPACER - CORE_ANTENNACELL - ENDCAP* { lappend physical [$master getName] }
    }
  }
}
write_verilog -remove_cells $physical $out/bank.v
puts "d_check: wrote $out/bank.v without [join [lsort $physical] {, }]"

# Count the wplatch D pins and their nets, for the SPEF to be compared with
set pins 0
set nets {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "wplatch"} {
    incr pins
    set net [[$inst findITerm D] getNet]
    if {$net ne "NULL"} {
      dict set nets [$net getName] 1
    }
  }
}
puts "d_check: $pins wplatch D pins on [dict size $nets] nets"

# Extract every routed net with the kit's own OpenRCX rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/bank.spef
puts "d_check: wrote $out/bank.spef"
