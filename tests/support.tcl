# ----------------------------------------------------------------------------
# support.tcl    synthetic records for the measurement cases
# ----------------------------------------------------------------------------

# A step of the given height from t0 with time constant tau, sampled every
# 0.1 ns to 200 ns. A glitch time above zero adds a 2 mV, 1 ns bump there.
proc exponential_step {t0 tau height glitch} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set v [expr {$t <= $t0 ? 0.0 : $height * (1.0 - exp(-($t - $t0) / $tau))}]
        if {$glitch > 0 && $t >= $glitch && $t < $glitch + 1e-9} {
            set v [expr {$v + 2e-3}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Logic-level clk, az, col and hold over rows of 50 cycles of 5 ns,
# sampled every 0.1 ns. The clock crosses mid-level 0.05 ns after each
# cycle starts, the controls 0.25 ns after. In each row az is high for
# cycles 2 to 15, col is low for cycles 19 to 31, and hold is high from
# cycle 46 of a held row until hold_end, 50 for the next row's first edge
# or 49 for one cycle before it. Row 0 primes (hold low), then come
# held_rows held reads. The clock runs from clock_start on.
proc logic_rows {held_rows clock_start {hold_end 50}} {
    set table [dict create time {} clk {} az {} col {} hold {}]
    set steps [expr {($held_rows + 1) * 50 * 50 + 200}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set phase [expr {$step % 50}]
        set clk [expr {$t >= $clock_start && $phase >= 1 && $phase < 26 ? 1.2 : 0.0}]

        set late [expr {$step - 3}]
        set row   [expr {$late < 0 ? -1 : $late / 2500}]
        set cycle [expr {$late < 0 ? -1 : ($late % 2500) / 50}]
        set az   [expr {$row >= 0 && $cycle >= 2 && $cycle < 16 ? 1.2 : 0.0}]
        set col  [expr {$row >= 0 && ($cycle < 19 || $cycle >= 32) ? 1.2 : 0.0}]
        set hold [expr {$row >= 1 && $row <= $held_rows && $cycle >= 46 && $cycle < $hold_end ? 1.2 : 0.0}]

        dict lappend table time $t
        dict lappend table clk $clk
        dict lappend table az $az
        dict lappend table col $col
        dict lappend table hold $hold
    }
    return $table
}

# Writes a table as ngspice wrdata does, columns in the order given.
proc write_table {path table names} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set count [llength [dict get $table time]]
    for {set index 0} {$index < $count} {incr index} {
        set fields {}
        foreach name $names {
            lappend fields [format %.9e [lindex [dict get $table $name] $index]]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

# One priming row and one held read (logic_rows timing). The photodiode
# falls from 2.5 V by pd_drop at 200 ns and is reset at 350 ns; the
# column follows it with gain 0.8 from 1.25 V; the output steps at the
# transfer edge (410.05 ns) with tau = 5 ns towards 0.8 V less gain times
# the column swing, plus offset.
proc channel_record {pd_drop offset {gain 1}} {
    set table [logic_rows 1 0.0]
    foreach name {out column pd vref f1} {
        dict set table $name {}
    }
    foreach t [dict get $table time] {
        set pd [expr {$t >= 200e-9 && $t < 350e-9 ? 2.5 - $pd_drop : 2.5}]
        set column [expr {1.25 - 0.8 * (2.5 - $pd)}]
        set target [expr {0.8 - $gain * 0.8 * $pd_drop + $offset}]
        set out [expr {$t <= 410.05e-9 ? 0.8 : $target + (0.8 - $target) * exp(-($t - 410.05e-9) / 5e-9)}]
        dict lappend table out $out
        dict lappend table column $column
        dict lappend table pd $pd
        dict lappend table vref 0.8
        dict lappend table f1 [folded_node $t]
    }
    return $table
}

# F1 at 0.86 V, dipping to 0.64 V when S_COL closes for the transfer
# (410.3 ns) and to 0.30 V in the first row's SHS, outside the transfer.
proc folded_node {t} {
    if {$t >= 50e-9 && $t < 60e-9} {
        return 0.30
    }
    if {$t < 410.3e-9} {
        return 0.86
    }
    expr {0.86 - 0.22 * exp(-($t - 410.3e-9) / 2e-9)}
}

# Runs a bench script on a record in a fresh folder; returns its output
# or raises its error. A table file given as source is copied in instead.
proc run_script {script table names file {source ""} {arguments {}}} {
    set folder [file join [tcltest::temporaryDirectory] run[incr ::run_count]]
    file mkdir $folder
    if {$source ne ""} {
        file copy $source [file join $folder $file]
    } elseif {$table ne ""} {
        write_table [file join $folder $file] $table $names
    }
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh $script {*}$arguments 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        file delete -force $folder
    }
}

# Runs a bench script on a table file, copied into a fresh folder as file.
proc run_script_on_file {script path file} {
    run_script $script "" {} $file $path
}

# Figures printed as 'name = value', rounded to the given decimals.
proc figures {output decimals} {
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend result $name [format %.${decimals}f $value]
        }
    }
    return $result
}

# Column and held output over held reads of the given column swings
# (logic_rows timing, one priming row first). The column sits at 1.25 V
# less the read's swing for cycles 1 to 19 of its row and at 1.25 V
# otherwise; the output holds 0.8 V less the read's gain times its swing
# plus its error, from the transfer edge of its row to the transfer edge of
# the next. Gains default to 1; a read of gain 2 has g2 high for its row.
proc linearity_record {swings errors {gains {}}} {
    set table [logic_rows [llength $swings] 0.0]
    dict set table out {}
    dict set table column {}
    dict set table g2 {}
    set step 0
    foreach t [dict get $table time] {
        set late [expr {$step - 3}]
        set row   [expr {$late < 0 ? 0 : $late / 2500}]
        set cycle [expr {$late < 0 ? 0 : ($late % 2500) / 50}]
        set read  [expr {$row >= 1 && $row <= [llength $swings]}]
        set swing [expr {$read ? [lindex $swings $row-1] : 0.0}]
        set gain  [expr {$read && $gains ne {} ? [lindex $gains $row-1] : 1}]
        dict lappend table column [expr {$cycle >= 1 && $cycle < 20 ? 1.25 - $swing : 1.25}]
        dict lappend table g2 [expr {$gain == 2 ? 1.2 : 0.0}]

        set held_row [expr {$cycle >= 32 ? $row : $row - 1}]
        if {$held_row >= 1 && $held_row <= [llength $swings]} {
            set held_gain [expr {$gains ne {} ? [lindex $gains $held_row-1] : 1}]
            set out [expr {0.8 - $held_gain * [lindex $swings $held_row-1] + [lindex $errors $held_row-1]}]
        } else {
            set out 0.8
        }
        dict lappend table out $out
        incr step
    }
    return $table
}

# Pixel read, test entry, zero and span rows, dark read after test mode and
# dark read after a dark row (logic_rows timing). The pixel read has a
# photodiode swing of 0.6 V. VTH is 2.52 V; VTL is zero_vtl until cycle 2
# of the span row and 0.6 V lower after. The zero row holds zero_out less
# the test gain times its level difference, the entry row the same plus
# entry_shift, the span row the zero row's value less the test gain times
# 0.6 V, the pixel read dark_out less the pixel gain times 0.6 V, and the
# last row settled_dark.
proc testpath_record {pixel_gain test_gain dark_out {zero_out 0.8} {zero_vtl 2.52} {entry_shift 0.0}
                      {settled_dark 0.8} {hold_end 50}} {
    set table [logic_rows 6 0.0 $hold_end]
    foreach name {out pd vth vtl} {
        dict set table $name {}
    }
    set step 0
    foreach t [dict get $table time] {
        set late [expr {$step - 3}]
        set row   [expr {$late < 0 ? 0 : $late / 2500}]
        set cycle [expr {$late < 0 ? 0 : ($late % 2500) / 50}]
        dict lappend table pd [expr {$row == 1 && $cycle >= 1 && $cycle < 20 ? 1.9 : 2.5}]

        set held_row [expr {$cycle >= 32 ? $row : $row - 1}]
        switch -- $held_row {
            1       { set out [expr {$dark_out - $pixel_gain * 0.6}] }
            2       { set out [expr {$zero_out - $test_gain * (2.52 - $zero_vtl) + $entry_shift}] }
            3       { set out [expr {$zero_out - $test_gain * (2.52 - $zero_vtl)}] }
            4       { set out [expr {$zero_out - $test_gain * (2.52 - $zero_vtl + 0.6)}] }
            5       { set out $dark_out }
            6       { set out $settled_dark }
            default { set out 0.8 }
        }
        set span [expr {$row > 4 || ($row == 4 && $cycle >= 2)}]
        dict lappend table out $out
        dict lappend table vth 2.52
        dict lappend table vtl [expr {$span ? $zero_vtl - 0.6 : $zero_vtl}]
        incr step
    }
    return $table
}

# Dark, bright, dark, full-scale and dark reads (logic_rows timing), held
# at the five values of outs in that order. The photodiode sits at
# bright_pd for cycles 1 to 19 of the bright row, 0.6 V under 2.5 V for
# those of the full-scale row and at 2.5 V otherwise.
proc overrange_record {bright_pd outs {hold_end 50}} {
    set table [logic_rows 5 0.0 $hold_end]
    foreach name {out pd} {
        dict set table $name {}
    }
    set step 0
    foreach t [dict get $table time] {
        set late [expr {$step - 3}]
        set row   [expr {$late < 0 ? 0 : $late / 2500}]
        set cycle [expr {$late < 0 ? 0 : ($late % 2500) / 50}]
        set exposed [expr {$cycle >= 1 && $cycle < 20}]
        if {$row == 2 && $exposed} {
            set pd $bright_pd
        } elseif {$row == 4 && $exposed} {
            set pd 1.9
        } else {
            set pd 2.5
        }
        dict lappend table pd $pd

        set held_row [expr {$cycle >= 32 ? $row : $row - 1}]
        set out [expr {$held_row >= 1 && $held_row <= 5 ? [lindex $outs $held_row-1] : 0.8}]
        dict lappend table out $out
        incr step
    }
    return $table
}
