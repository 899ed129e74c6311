# Times the final database at the slow and fast corners with the committed SDC, and checks its routing and antennas.
# Reads RESULTS, PLATFORM_DIR and AEGEQ_ROOT from the environment; writes final.rpt, drc.rpt and the reports beside them in FINAL_DIR.
set results $::env(RESULTS)
set out $::env(FINAL_DIR)

define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# The SDC after the tree: port budgets against the registers' mean clock arrival. The flow's extraction is read
# before it, so the reference register is chosen on real wires, and again after, as set_load asks.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(AEGEQ_ROOT)/flow/aegeq_ctrl.sdc
read_spef $results/6_final.spef

set rpt [open $out/final.rpt w]
puts $rpt "# aegeq_ctrl, final database $results/6_final.odb, derate early 0.95 late 1.05"

# Every driver that has a net must carry the extraction; a dummy clock load's open output has none.
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
set fh [open $out/annotation.rpt]
set unannotated 0
foreach line [split [read $fh] "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> name] && [[get_pins $name] net] ne "NULL"} {
    incr unannotated
  }
}
close $fh
check_setup -verbose > $out/check_setup.rpt
set fh [open $out/check_setup.rpt]
set warnings [llength [regexp -all -inline -line {^\S.*$} [read $fh]]]
close $fh
puts $rpt "check_setup_lines = $warnings"
puts $rpt "unannotated_drivers = $unannotated"

foreach corner {slow fast} {
  puts $rpt "setup_slack_ns $corner = [format %.4f [expr {[sta::worst_slack_scene $corner max] * 1e9}]]"
  puts $rpt "hold_slack_ns $corner = [format %.4f [expr {[sta::worst_slack_scene $corner min] * 1e9}]]"
  report_checks -scenes $corner -path_delay max -group_path_count 3 -fields {slew cap fanout} > $out/setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 3 -fields {slew cap fanout} > $out/hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

puts $rpt "antenna_nets = [check_antennas -report_file $out/antennas.rpt]"
close $rpt

# The router's own rule check over the whole final layout, fill cells included.
drt::check_drc -output_file $out/drc.rpt
