# ----------------------------------------------------------------------------
# sequencer.test    cases for the sequencer logic benches
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# A copy of the RTL and the benches in a scratch folder, edited by a list of
# {file old new} replacements. Each old text must be there.
proc sequencer_copy {edits} {
    global root
    set copy [file join [tcltest::temporaryDirectory] sequencer_[pid]_[incr ::copies]]
    file delete -force $copy
    file mkdir [file join $copy tests]
    lappend ::made $copy
    file copy [file join $root rtl] [file join $copy rtl]
    file copy [file join $root tests sequencer] [file join $copy tests sequencer]
    file copy [file join $root model] [file join $copy model]
    foreach {name old new} $edits {
        set path [file join $copy $name]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[string first $old $text] < 0} {
            error "no '$old' in $name"
        }
        set channel [open $path w]
        puts -nonewline $channel [string map [list $old $new] $text]
        close $channel
    }
    return $copy
}

# The runner's output, or an error with it.
proc bench_output {copy bench} {
    set here [pwd]
    cd $copy
    set code [catch {exec -ignorestderr tclsh tests/sequencer/run.tcl $bench 2>@1} output]
    cd $here
    if {$code} {
        error $output
    }
    return $output
}

# The runner's figures as a dict, or an error with its output.
proc run_bench {copy bench} {
    set output [bench_output $copy $bench]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (-?\d+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

set ::copies 0
set ::made {}
testConstraint openroad [expr {[auto_execok openroad] ne ""}]

test sequencer-1 {the bench passes the sequencer over every row kind} -body {
    set figures [run_bench [sequencer_copy {}] bench]
    dict filter $figures key resets rows_checked test_rows priming_rows reads_checked dark_reads \
        rows_2x reads_2x gain_changes failures
} -result {resets 4 rows_checked 29 test_rows 7 priming_rows 8 reads_checked 21 dark_reads 4 rows_2x 8 reads_2x 7 gain_changes 8 failures 0}

test sequencer-2 {reset clears every output that powered up unknown} -body {
    set figures [run_bench [sequencer_copy {}] reset]
    list [dict get $figures unknown_at_power_up] [dict get $figures unknown_outputs]
} -result {13 0}

test sequencer-3 {S_COL opening before S_FB closes is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "EDGE_FB_ON     = 6'd18" "EDGE_FB_ON     = 6'd19"
        rtl/column_sequencer.sv "EDGE_COL_OFF   = 6'd19" "EDGE_COL_OFF   = 6'd18"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 17}
} -result 1

test sequencer-4 {a hold pulse in a priming row is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "hold    <= !priming;" "hold    <= 1'b1;"
    }]
    expr {[dict get [run_bench $copy bench] failures] > 0}
} -result 1

test sequencer-5 {a hold left unreset counts as an unknown output} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "            ccx     <= 1'b0;\n            hold    <= 1'b0;\n"
                                "            ccx     <= 1'b0;\n"
    }]
    dict get [run_bench $copy reset] unknown_outputs
} -result 1

# Deliberate test bugs in a copy of the RTL: Cx moved off its edges.
test sequencer-11 {Cx joining on S_REF's edge, one after S_AZ, is caught in every row} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "az <= 1'b1;\n                    cx <= 1'b1;" "az <= 1'b1;"
        rtl/column_sequencer.sv "EDGE_REF_ON:  \\ref    <= 1'b1;" "EDGE_REF_ON: begin\n                    \\ref <= 1'b1;\n                    cx   <= 1'b1;\n                end"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 17}
} -result 1

test sequencer-12 {Cx left in through the transfer is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "\\ref <= 1'b0;\n                    cx   <= 1'b0;" "\\ref <= 1'b0;"
    }]
    expr {[dict get [run_bench $copy bench] failures] > 0}
} -result 1

# A copy whose model parameter NAME is set to VALUE
proc params_copy {name value} {
    set copy [sequencer_copy {}]
    set path [file join $copy model typical.params]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line "^$name\\s+\\S+" $text "$name $value"]
    close $channel
    return $copy
}

# The model holds VREF_OUT less the column swing; 20 mV of offset puts every
# judged read of that gain outside its 10 mV band.
test sequencer-9 {a 1x held output off by 20 mV is caught in every 1x read and no other} -body {
    dict get [run_bench [params_copy offset_mv 20] bench] failures
} -result 14

test sequencer-17 {a 2x held output off by 20 mV is caught in every 2x read and no other} -body {
    dict get [run_bench [params_copy offset_2x_mv 20] bench] failures
} -result 7

# Five of the seven 2x reads have a swing; the other two are dark.
test sequencer-18 {a 2x charge ratio of one is caught in every 2x read with a swing} -body {
    dict get [run_bench [params_copy charge_ratio_2x 1.0] bench] failures
} -result 5

test sequencer-19 {a missing 2x model parameter stops the bench} -body {
    run_bench [params_copy charge_ratio_2x {}] bench
} -returnCodes error -match glob -result {*no value for charge_ratio_2x*}

test sequencer-10 {missing model parameters stop the bench} -body {
    set copy [sequencer_copy {}]
    file delete [file join $copy model typical.params]
    run_bench $copy bench
} -returnCodes error -match glob -result {*cannot read model/typical.params*}

test sequencer-6 {an unknown bench name fails} -body {
    run_bench [sequencer_copy {}] timing
} -returnCodes error -match glob -result {*usage:*}

test sequencer-7 {a missing bench source fails} -body {
    set copy [sequencer_copy {}]
    file delete [file join $copy tests sequencer tb_reset.sv]
    run_bench $copy reset
} -returnCodes error -match glob -result {*iverilog failed*}

test sequencer-8 {a bench that stops before its figure fails} -body {
    set copy [sequencer_copy {
        tests/sequencer/tb_column_sequencer.sv {$display("failures = %0d", failures);} {}
    }]
    run_bench $copy bench
} -returnCodes error -match glob -result {*printed no failures as its last figure*}

# Deliberate test bugs in a copy of the RTL: the gain controls off their
# edges.
test sequencer-20 {Cc's part taken out on edge 30 is caught in every 2x row} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "EDGE_CCX_OFF   = 6'd31" "EDGE_CCX_OFF   = 6'd30"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 8}
} -result 1

test sequencer-21 {Cc's part returned with S_AZ on edge 5 is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "col <= 1'b1;\n                    ccx <= 1'b0;" "col <= 1'b1;"
        rtl/column_sequencer.sv "az <= 1'b1;\n                    cx <= 1'b1;" "az <= 1'b1;\n                    cx <= 1'b1;\n                    ccx <= 1'b0;"
    }]
    expr {[dict get [run_bench $copy bench] failures] > 0}
} -result 1

test sequencer-22 {Cc's part left out through the autozero is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "col <= 1'b1;\n                    ccx <= 1'b0;" "col <= 1'b1;"
    }]
    set output [run_bench $copy bench]
    expr {[dict get $output failures] > 0}
} -result 1

test sequencer-23 {Cc's part taken out in 1x rows is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "EDGE_CCX_OFF: ccx     <= g2;" "EDGE_CCX_OFF: ccx     <= 1'b1;"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 21}
} -result 1

test sequencer-27 {Cc's part left in at edge 0 of a row after a 1x row is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "                    ccx     <= !first_row;\n" ""
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 21}
} -result 1

test sequencer-24 {the gain taken on edge 1 instead of edge 0 is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "pix_rst <= 1'b0;\n                    g2      <= gain_pipe\[1\];" "pix_rst <= 1'b0;"
        rtl/column_sequencer.sv "col <= 1'b1;\n                    ccx <= 1'b0;" "col <= 1'b1;\n                    ccx <= 1'b0;\n                    g2  <= gain_pipe\[1\];"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 8}
} -result 1

test sequencer-25 {a gain select held at 1x is caught in every 2x read} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "g2      <= gain_pipe\[1\];" "g2      <= 1'b0;"
    }]
    expr {[dict get [run_bench $copy bench] failures] >= 7}
} -result 1

test sequencer-26 {g2 and ccx left unreset count as unknown outputs} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "            g2      <= 1'b0;\n            ccx     <= 1'b0;\n" ""
    }]
    dict get [run_bench $copy reset] unknown_outputs
} -result 2

test sequencer-28 {g2 set by reset is caught by both benches} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "            g2      <= 1'b0;\n            ccx     <= 1'b0;\n" "            g2      <= 1'b1;\n            ccx     <= 1'b0;\n"
    }]
    list [dict get [run_bench $copy reset] unknown_outputs] [expr {[dict get [run_bench $copy bench] failures] > 0}]
} -result {1 1}

# Moves of each control inside the ADC's window, from the bench's output
proc window_moves {output} {
    set moves [dict create]
    foreach {- name} [regexp -all -inline -line {^FAIL .*: (\w+) moved .*\(rule 7\)$} $output] {
        dict incr moves $name
    }
    return $moves
}

# Deliberate test bugs in a copy of the RTL: hold falling inside the ADC's
# window. With hold back on edge 0 it falls with S_FB's break after each of
# the 21 judged rows, with Cc's part leaving after the 14 that are 1x (a 2x
# row has it out already) and with g2 at 6 of the 8 changes of gain. The
# hold level check adds one failure a judged row.
test sequencer-29 {hold falling with S_FB's break on edge 0 is caught in every judged row} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "                EDGE_HOLD_OFF: hold   <= 1'b0;\n" ""
        rtl/column_sequencer.sv "                    fb      <= 1'b0;\n" "                    fb      <= 1'b0;\n                    hold    <= 1'b0;\n"
    }]
    set output [bench_output $copy bench]
    set failures [lindex [regexp -inline -line {^failures = (\d+)$} $output] 1]
    list [dict get [window_moves $output] fb] [dict get [window_moves $output] ccx] \
        [dict get [window_moves $output] g2] [expr {$failures >= 41 + 21}]
} -result {21 14 6 1}

test sequencer-30 {hold's fall left off the gated clock is caught} -body {
    set copy [sequencer_copy {
        rtl/column_sequencer.sv "EDGE << EDGE_HOLD_ON | EDGE << EDGE_HOLD_OFF;" "EDGE << EDGE_HOLD_ON;"
    }]
    set output [bench_output $copy bench]
    list [expr {[dict size [window_moves $output]] > 0}] \
        [expr {[lindex [regexp -inline -line {^failures = (\d+)$} $output] 1] > 0}]
} -result {1 1}

# Activity for the flow's power figure
test sequencer-13 {+vcd writes the sequencer's activity and the bench still passes} -body {
    set copy [sequencer_copy {}]
    set vcd [file join $copy activity.vcd]
    set here [pwd]
    cd $copy
    set output [exec tclsh tests/sequencer/run.tcl bench +vcd=$vcd 2>@1]
    cd $here
    set channel [open $vcd]
    set text [read $channel]
    close $channel
    list [regexp -line {^failures = 0$} $output] [regexp {\$scope module dut \$end} $text] \
        [regexp {\$var reg 1 \S+ az \$end} $text] [regexp {\$var wire 1 \S+ clk \$end} $text]
} -result {1 1 1 1}

test sequencer-14 {without +vcd the bench writes no activity} -body {
    set copy [sequencer_copy {}]
    set figures [run_bench $copy bench]
    list [dict get $figures failures] [glob -nocomplain -directory $copy -tails *.vcd]
} -result {0 {}}

test sequencer-15 {a missing netlist in place of the sequencer fails} -body {
    set copy [sequencer_copy {}]
    set ::env(SEQUENCER_DESIGN) [file join $copy routed column_sequencer.v]
    run_bench $copy bench
} -cleanup {
    unset -nocomplain ::env(SEQUENCER_DESIGN)
} -returnCodes error -match glob -result {*iverilog failed*}

test sequencer-16 {the flow's power script stops on a missing activity file} -constraints {
    openroad
} -body {
    set ::env(SEQUENCER_RESULTS) [tcltest::temporaryDirectory]
    set ::env(SEQUENCER_VCD) [file join [tcltest::temporaryDirectory] none_[pid].vcd]
    exec openroad -no_init -exit [file join $root flow sequencer power.tcl] 2>@1
} -cleanup {
    unset -nocomplain ::env(SEQUENCER_RESULTS) ::env(SEQUENCER_VCD)
} -returnCodes error -match glob -result {*no activity in*}

foreach copy $::made {
    file delete -force $copy
}
cleanupTests
