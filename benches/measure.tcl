# ----------------------------------------------------------------------------
# measure.tcl    waveform measurements shared by the bench scripts
# ----------------------------------------------------------------------------

namespace eval measure {}

# ----------------------------------------------------------------------------
# Tables written by ngspice wrdata (wr_singlescale, wr_vecnames)
# ----------------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "measure: $path has no 'time' header line"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $number has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    if {[llength [dict get $table time]] < 2} {
        error "measure: $path holds fewer than two samples"
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Figures that a bench script printed as 'name = number', as a dict. Other
# lines are skipped.
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "measure: no figures at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Interpolation and crossings
# ----------------------------------------------------------------------------

proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where values cross level in the given direction (rise, fall or either).
proc measure::crossings {times values level {direction either}} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising  [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# The last crossing at or before t, or an error when there is none.
proc measure::last_before {crossing_times t what} {
    set found {}
    foreach crossing $crossing_times {
        if {$crossing <= $t} {
            set found $crossing
        }
    }
    if {$found eq ""} {
        error "measure: no $what before $t"
    }
    return $found
}

# The first crossing after t, or an error when there is none.
proc measure::first_after {crossing_times t what} {
    foreach crossing $crossing_times {
        if {$crossing > $t} {
            return $crossing
        }
    }
    error "measure: no $what after $t"
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# Time from start to the last exit from a band of +-band around the value
# at finish. A record that never leaves the band settles at start.
proc measure::settle {times values start finish band} {
    if {$finish <= $start} {
        error "measure: settling window ends before it starts"
    }
    set final [value_at $times $values $finish]
    set last_exit $start
    set previous_t $start
    set previous_v [value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $finish} {
            break
        }
        if {abs($v - $final) > $band} {
            set last_exit $t
        } elseif {abs($previous_v - $final) > $band} {
            # Interpolate the exit between the two samples.
            set edge [expr {$previous_v > $final ? $final + $band : $final - $band}]
            set last_exit [expr {$previous_t + ($edge - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$last_exit - $start}]
}

# Least value of a record from start to finish, the ends interpolated.
proc measure::least {times values start finish} {
    if {$finish <= $start} {
        error "measure: window ends before it starts"
    }
    set low [expr {min([value_at $times $values $start], [value_at $times $values $finish])}]
    foreach t $times v $values {
        if {$t > $start && $t < $finish} {
            set low [expr {min($low, $v)}]
        }
    }
    return $low
}

# Largest distance of a record from its value at start, over start to
# finish. The record must reach the window's end.
proc measure::largest_move {times values start finish} {
    if {$finish <= $start} {
        error "measure: window ends before it starts"
    }
    if {$finish > [lindex $times end]} {
        error "measure: the record ends before the window does"
    }
    set origin [value_at $times $values $start]
    set move [expr {abs([value_at $times $values $finish] - $origin)}]
    foreach t $times v $values {
        if {$t > $start && $t < $finish} {
            set move [expr {max($move, abs($v - $origin))}]
        }
    }
    return $move
}

# ----------------------------------------------------------------------------
# Straight-line fits
# ----------------------------------------------------------------------------

# Least-squares line through the points: returns {slope intercept}.
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: a line needs two or more points, with as many x as y"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "measure: all x values are equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Least-squares parabola about x0: returns {c0 c1 c2} of
# y = c0 + c1 (x - x0) + c2 (x - x0)^2, by the normal equations.
proc measure::quadratic_fit {xs ys x0} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: a parabola needs three or more points, with as many x as y"
    }
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach x $xs y $ys {
        set u [expr {$x - $x0}]
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + $u ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $y * $u ** $k}]
        }
    }

    # Cramer's rule on the symmetric 3 x 3 system
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2)
                   + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {abs($det) < 1e-30} {
        error "measure: the points do not fix a parabola"
    }
    set c0 [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2)
                   + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set c1 [expr {($s0 * ($t1 * $s4 - $s3 * $t2) - $t0 * ($s1 * $s4 - $s3 * $s2)
                   + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c2 [expr {($s0 * ($s2 * $t2 - $t1 * $s3) - $s1 * ($s1 * $t2 - $t1 * $s2)
                   + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    return [list $c0 $c1 $c2]
}

# Largest distance from the least-squares line, in percent of full_scale.
proc measure::nonlinearity_pct {xs ys full_scale} {
    set worst 0.0
    foreach error [residuals $xs $ys] {
        set worst [expr {max($worst, abs($error))}]
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Distance of each point from the least-squares line, in the units of ys.
proc measure::residuals {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set result {}
    foreach x $xs y $ys {
        lappend result [expr {$y - ($slope * $x + $intercept)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Row timing from the logic-level controls
# ----------------------------------------------------------------------------

# One dict a held read, in time order: finish (end of HOLD), transfer (the
# clock edge that starts XFER), closed (S_COL closing for XFER) and sample
# (the S_AZ break). The table needs clk, az, col and hold columns at logic
# levels between 0 and the supply.
proc measure::reads {table} {
    set times [column $table time]
    set clk   [column $table clk]
    set high  [tcl::mathfunc::max {*}$clk]
    if {$high <= 0.0} {
        error "measure: the clock never rises"
    }
    set level [expr {$high / 2.0}]

    set clock_edges [crossings $times $clk $level rise]
    set az_breaks   [crossings $times [column $table az] $level fall]
    set col_makes   [crossings $times [column $table col] $level rise]
    set hold_ends   [crossings $times [column $table hold] $level fall]
    if {[llength $hold_ends] == 0} {
        error "measure: no held read in the record (hold never falls)"
    }

    set result {}
    foreach finish $hold_ends {
        set closed   [last_before $col_makes $finish "S_COL closing"]
        set transfer [last_before $clock_edges $closed "clock edge"]
        set sample   [last_before $az_breaks $closed "S_AZ break"]
        lappend result [dict create finish $finish transfer $transfer closed $closed sample $sample]
    }
    return $result
}

# Change of a record over a read, from the S_AZ break to the end of HOLD.
proc measure::read_swing {times values read} {
    expr {[value_at $times $values [dict get $read finish]]
          - [value_at $times $values [dict get $read sample]]}
}

# The directory a bench run writes into.
proc measure::run_dir {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    return [pwd]
}

# ----------------------------------------------------------------------------
# Model parameter files
# ----------------------------------------------------------------------------

# A parameter file as a dict. Every name in names must be there once, with a
# number, and no other name may be.
proc measure::read_params {path names} {
    if {![file readable $path]} {
        error "no parameter file at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$path line $number: '$line' is not a name and a value"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path line $number: $name given twice"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "$path line $number: '$value' is not a number"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path has no $name"
        }
    }
    return $params
}

# Largest distance of fresh from committed parameters, in units of each
# parameter's tolerance, and the parameter that sets it.
proc measure::params_drift {fresh committed tolerances} {
    set worst -1.0
    set worst_name ""
    dict for {name tolerance} $tolerances {
        foreach {label params} [list fresh $fresh committed $committed] {
            if {![dict exists $params $name]} {
                error "measure: $label parameters have no $name"
            }
        }
        set drift [expr {abs([dict get $fresh $name] - [dict get $committed $name]) / $tolerance}]
        if {$drift > $worst} {
            set worst $drift
            set worst_name $name
        }
    }
    if {$worst_name eq ""} {
        error "measure: no tolerances given"
    }
    return [list $worst $worst_name]
}

# ----------------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------------

# Wiring capacitance from net to every other net of one subcircuit in an
# extracted netlist, in farads, keyed by the other net in lower case. Magic
# writes net names in both cases, so the names are compared in lower case.
proc measure::wiring {path cell net} {
    if {![file readable $path]} { error "measure: no netlist at $path" }
    set net [string tolower $net]
    set inside 0
    set found 0
    set result {}
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}] }
            .ends   { set inside 0 }
            c* {
                if {!$inside} continue
                lassign $words name a b value
                if {![string is double -strict $value]} {
                    close $file
                    error "measure: capacitor $name has no value in farads ($value)"
                }
                set a [string tolower $a]
                set b [string tolower $b]
                foreach {here there} [list $a $b $b $a] {
                    if {$here ne $net} continue
                    set found 1
                    set sum [expr {[dict exists $result $there] ? [dict get $result $there] : 0.0}]
                    dict set result $there [expr {$sum + $value}]
                }
            }
        }
    }
    close $file
    if {!$found} { error "measure: no wiring on $net in $cell" }
    return $result
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc measure::report {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "measure: $name is not a number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}
