# ----------------------------------------------------------------------------
# power.tcl    power of the routed sequencer at typical
# ----------------------------------------------------------------------------

set results  $::env(SEQUENCER_RESULTS)
set activity $::env(SEQUENCER_VCD)

if {![file isfile $activity] || [file size $activity] == 0} {
    puts "no activity in $activity"
    exit 1
}

read_db      $results/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)
read_sdc     $::env(SEQUENCER_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope tb_column_sequencer/dut $activity

# ----------------------------------------------------------------------------
# Annotation
# ----------------------------------------------------------------------------
# A pin that the VCD does not name gets OpenSTA's propagated activity, which
# is zero behind registers, so every pin must come from the bench.

with_output_to_variable annotation { report_activity_annotation }
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated]} {
    puts "unread activity annotation: $annotation"
    exit 1
}
if {![regexp {vcd\s+(\d+)} $annotation -> annotated]} {
    set annotated 0
}
if {$annotated == 0 || $unannotated > 0} {
    puts "$unannotated pins without activity from the bench, $annotated with"
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# design_power gives internal, switching, leakage and total for the design,
# then for the sequential, combinational and clock groups.

report_power -digits 6 > $results/power_typical.rpt
set power [sta::design_power [sta::cmd_scene]]
set total      [lindex $power 3]
set sequential [lindex $power 7]
set clock_tree [lindex $power 15]
foreach value [list $total $sequential $clock_tree] {
    if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
        puts "unread power: $power"
        exit 1
    }
}

puts "annotated_pins = $annotated"
puts [format "power_flipflops_mw = %.3f"  [expr {$sequential * 1e3}]]
puts [format "power_clock_tree_mw = %.3f" [expr {$clock_tree * 1e3}]]
puts [format "power_typical_mw = %.3f"    [expr {$total * 1e3}]]
