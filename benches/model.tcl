#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl    block runs, the channel model and one transistor read
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set root   [pwd]
set folder [measure::run_dir]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts "model: $name is not set; run this bench through signoff"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Each deck in benches/model is written into the run folder with the run's
# header, netlist and paths filled in, then run on its own.

set tokens [list \
    {$SIGNOFF_HEADER}  $env(SIGNOFF_HEADER) \
    {$SIGNOFF_NETLIST} $env(SIGNOFF_NETLIST) \
    {$SIGNOFF_DIR}     $folder \
    {$ROOT}            $root]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Committed typical parameters
# ----------------------------------------------------------------------------
# The sequencer's bench reads model/typical.params, so at typical the fresh
# parameters are held against it. Each tolerance moves a settled read by
# about 0.5 mV, a quarter of the agreement limit, or is a loose bound where
# the parameter hardly reaches a settled read (loop gain, speed).

set tolerances {
    follower_ref_v         1e-6
    follower_col_v         5e-3
    follower_gain          8e-4
    follower_slope_per_v   2e-3
    charge_ratio           1e-3
    feedback_factor        0.02
    ota_gain_low_db        1.0
    ota_gain_high_db       1.0
    crossover_mhz          2.5
    crossover_az_mhz       3.5
    slew_rise_v_per_us     5.0
    slew_fall_v_per_us     5.0
    offset_mv              0.5
    charge_ratio_2x        2e-3
    feedback_factor_2x     0.01
    crossover_2x_mhz       2.0
    crossover_az_2x_mhz    3.5
    offset_2x_mv           0.5
}
set typical [expr {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "typical"}]

# The sequencer's d_cosim path names $ROOT, which ngspice does not expand.
write_file [file join $folder sequencer.spice] \
    [string map [list {$ROOT} $root] [read_file [file join $root spice sequencer.spice]]]

# Runs one deck and returns its printed figures, a list of values a name.
# A deck run more than once takes a label for its files; its table is
# LABEL.txt.
proc run_deck {name {extra {}} {label {}}} {
    global root folder tokens
    if {$label eq ""} {
        set label $name
    }
    set text [read_file [file join $root benches model $name.sp]]
    set deck [file join $folder $label.sp]
    write_file $deck [string map [concat $extra [list {$TABLE} $label.txt] $tokens] $text]

    set log [file join $folder $label.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' >'$log' 2>&1"} message]
    set output [read_file $log]
    # A failed operating point is only a warning, after which ngspice starts
    # the transient from its own initial solution. The parked reset state
    # lets every deck here converge by gmin stepping instead.
    if {$status != 0 || [regexp -line {^(Error|\s*meas\M.*failed|.*[Ii]nterrupted)} $output line]} {
        puts "model: the $label deck failed"
        puts [join [lrange [split $output \n] end-20 end] \n]
        exit 1
    }

    set figures [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict lappend figures $key $value
    }
    return $figures
}

proc figure {figures name {index 0}} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] <= $index} {
        error "model: no figure $name (have: [dict keys $figures])"
    }
    set value [lindex [dict get $figures $name] $index]
    if {![string is double -strict $value]} {
        error "model: $name is not a number ($value)"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Follower: Vcol = c0 + g (Vpd - Vpd0) + k/2 (Vpd - Vpd0)^2
# ----------------------------------------------------------------------------
# Fitted from a 1.9 V to 2.5 V photodiode, dark to beyond full scale.

set pd_centre 2.2
run_deck follower
set levels {}
set columns {}
foreach line [lrange [split [string trim [read_file [file join $folder follower.txt]]] \n] 1 end] {
    lassign [regexp -all -inline {\S+} $line] level column
    if {$level >= 1.899 && $level <= 2.501} {
        lappend levels $level
        lappend columns $column
    }
}
if {[llength $levels] < 20} {
    error "model: the follower sweep gave [llength $levels] points in its fit range"
}
lassign [measure::quadratic_fit $levels $columns $pd_centre] follower_col follower_gain half_slope
set follower_slope [expr {2.0 * $half_slope}]

proc follower {level} {
    global pd_centre follower_col follower_gain follower_slope
    set delta [expr {$level - $pd_centre}]
    expr {$follower_col + $follower_gain * $delta + 0.5 * $follower_slope * $delta ** 2}
}

set fit_error 0.0
foreach level $levels column $columns {
    set fit_error [expr {max($fit_error, abs([follower $level] - $column))}]
}

# ----------------------------------------------------------------------------
# OTA gain at both ends of the output range, slew rate
# ----------------------------------------------------------------------------

set ota [run_deck ota]
foreach index {0 1} {
    if {[figure $ota level_error_v $index] > 2e-3} {
        error "model: the OTA gain run missed its output level"
    }
}
set gain_low_db   [figure $ota gain_db 0]
set gain_high_db  [figure $ota gain_db 1]
set slew_rise     [figure $ota slew_rise_v_per_us]
set slew_fall     [figure $ota slew_fall_v_per_us]

# The OTA block alone serves the row on the gain that the model is built on,
# so that a fault planted there need not wait for the whole bench.
if {[lindex $argv 0] eq "ota"} {
    measure::report ota_gain_db [expr {min($gain_low_db, $gain_high_db)}]
    exit 0
}

# ----------------------------------------------------------------------------
# Transfer and autozero loops
# ----------------------------------------------------------------------------

set loop [run_deck loop]
if {[figure $loop level_error_v] > 5e-3} {
    error "model: the loop run missed its output level"
}
set crossover    [figure $loop crossover_mhz]
set crossover_az [figure $loop crossover_az_mhz]
set beta         [expr {1.0 / [figure $loop noise_gain]}]

set loop_2x [run_deck loop_2x]
if {[figure $loop_2x level_error_v] > 5e-3} {
    error "model: the 2x loop run missed its output level"
}
set crossover_2x    [figure $loop_2x crossover_mhz]
set crossover_az_2x [figure $loop_2x crossover_az_mhz]
set beta_2x         [expr {1.0 / [figure $loop_2x noise_gain]}]

# ----------------------------------------------------------------------------
# Charge ratio and offset from the sampling stage
# ----------------------------------------------------------------------------
# A dark row after the priming row, then a full-scale row, at the column
# levels of a 2.5 V photodiode and of the gain's full scale. Each held read
# gives
#   Vout (1 + 1/(A beta)) - Vref - Vcm/(A beta) = Voff - (Cin/Cf) dVcol
# with A at its output level.

set vcm 0.65

proc loop_gain {level beta} {
    global gain_low_db gain_high_db
    set share [expr {min(1.0, max(0.0, ($level - 0.3) / 0.5))}]
    expr {10.0 ** (($gain_low_db + $share * ($gain_high_db - $gain_low_db)) / 20.0) * $beta}
}

# Returns the charge ratio and the offset in volts.
proc charge_fit {label gain_level pd_signal beta} {
    global folder vcm
    set column_reset [follower 2.5]
    set column_swing [expr {$column_reset - [follower $pd_signal]}]
    run_deck transfer [list {$COLUMN_RESET_V} $column_reset {$COLUMN_SWING_V} $column_swing \
        {$GAIN_2X_V} $gain_level] $label

    set table [measure::read_table [file join $folder $label.txt]]
    set times [measure::column $table time]
    set reads [measure::reads $table]
    if {[llength $reads] != 2} {
        error "model: the $label run held [llength $reads] reads, two expected"
    }

    set sides {}
    set swings {}
    foreach read $reads {
        set finish  [dict get $read finish]
        set held    [measure::value_at $times [measure::column $table out] $finish]
        set vref    [measure::value_at $times [measure::column $table vref] $finish]
        set loop_at [loop_gain $held $beta]
        lappend sides  [expr {$held * (1.0 + 1.0 / $loop_at) - $vref - $vcm / $loop_at}]
        lappend swings [measure::read_swing $times [measure::column $table column] $read]
    }
    lassign $sides side_dark side_full
    lassign $swings swing_dark swing_full
    set ratio [expr {($side_dark - $side_full) / ($swing_full - $swing_dark)}]
    return [list $ratio [expr {$side_dark + $ratio * $swing_dark}]]
}

lassign [charge_fit transfer 0 1.9 $beta] charge_ratio offset
lassign [charge_fit transfer_2x {{vdd}} 2.2 $beta_2x] charge_ratio_2x offset_2x

# ----------------------------------------------------------------------------
# Transistor reads
# ----------------------------------------------------------------------------
# A 2x read takes a little under half the full-scale exposure, so that with
# the 2x offset its output stays above 0.3 V at every corner.
# Returns the photodiode's signal and reset levels and the held output.

proc transistor_read {label gain_level exposure} {
    global folder
    run_deck read [list {$GAIN_2X_V} $gain_level {$EXPOSURE_CURRENT} $exposure] $label
    set table [measure::read_table [file join $folder $label.txt]]
    set times [measure::column $table time]
    set read  [lindex [measure::reads $table] end]
    set pd    [measure::column $table pd]
    list [measure::value_at $times $pd [dict get $read sample]] \
        [measure::value_at $times $pd [dict get $read finish]] \
        [measure::value_at $times [measure::column $table out] [dict get $read finish]]
}

lassign [transistor_read read 0 116n] pd_signal pd_reset held_transistor
lassign [transistor_read read_2x {{vdd}} 55n] pd_signal_2x pd_reset_2x held_transistor_2x

# ----------------------------------------------------------------------------
# Model read
# ----------------------------------------------------------------------------

set parameters [file join $folder model.params]
set channel [open $parameters w]
puts $channel "# written by the model bench at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unknown}}]"
set fresh [list \
    follower_ref_v       $pd_centre \
    follower_col_v       $follower_col \
    follower_gain        $follower_gain \
    follower_slope_per_v $follower_slope \
    charge_ratio         $charge_ratio \
    feedback_factor      $beta \
    ota_gain_low_db      $gain_low_db \
    ota_gain_high_db     $gain_high_db \
    crossover_mhz        $crossover \
    crossover_az_mhz     $crossover_az \
    slew_rise_v_per_us   $slew_rise \
    slew_fall_v_per_us   $slew_fall \
    offset_mv            [expr {$offset * 1e3}] \
    charge_ratio_2x      $charge_ratio_2x \
    feedback_factor_2x   $beta_2x \
    crossover_2x_mhz     $crossover_2x \
    crossover_az_2x_mhz  $crossover_az_2x \
    offset_2x_mv         [expr {$offset_2x * 1e3}]]
foreach {name value} $fresh {
    puts $channel [format "%-22s %.9g" $name $value]
}
close $channel

set image [file join $folder tb_read.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image -s tb_read \
        [file join $root model channel_model.sv] [file join $root model tb_read.sv] \
        [file join $root rtl column_sequencer.sv] 2>@1} message]} {
    puts "model: iverilog failed: $message"
    exit 1
}

# Returns the held output and the OTA gain that the model used.
proc model_read {gain pd_signal pd_reset} {
    global image parameters
    if {[catch {exec vvp -n $image +model_params=$parameters \
            +pd_signal=$pd_signal +pd_reset=$pd_reset +gain_2x=$gain 2>@1} output]} {
        puts $output
        puts "model: vvp failed"
        exit 1
    }
    if {![regexp -line {^held_v = (\S+)} $output - held]
        || ![regexp -line {^ota_gain_db = (\S+)} $output - ota_gain_db]} {
        puts $output
        puts "model: the model printed no held output"
        exit 1
    }
    list $held $ota_gain_db
}

lassign [model_read 0 $pd_signal $pd_reset] held_model ota_gain_db
lassign [model_read 1 $pd_signal_2x $pd_reset_2x] held_model_2x

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

measure::report follower_gain        $follower_gain
measure::report follower_slope_per_v $follower_slope
measure::report follower_fit_mv      [expr {$fit_error * 1e3}]
measure::report charge_ratio         $charge_ratio
measure::report feedback_factor      $beta
measure::report offset_mv            [expr {$offset * 1e3}]
measure::report crossover_mhz        $crossover
measure::report slew_fall_v_per_us   $slew_fall
measure::report pd_signal_v          $pd_signal
measure::report pd_reset_v           $pd_reset
measure::report held_transistor_v    $held_transistor
measure::report held_model_v         $held_model
measure::report ota_gain_db          $ota_gain_db
measure::report agree_mv             [expr {abs($held_model - $held_transistor) * 1e3}]
measure::report charge_ratio_2x      $charge_ratio_2x
measure::report feedback_factor_2x   $beta_2x
measure::report offset_2x_mv         [expr {$offset_2x * 1e3}]
measure::report crossover_2x_mhz     $crossover_2x
measure::report pd_signal_2x_v       $pd_signal_2x
measure::report held_transistor_2x_v $held_transistor_2x
measure::report held_model_2x_v      $held_model_2x
measure::report agree_2x_mv          [expr {abs($held_model_2x - $held_transistor_2x) * 1e3}]

# The committed file is read last, so that a run after a change of the
# parameter names still writes the fresh file that replaces it.
if {$typical} {
    if {[catch {measure::read_params [file join $root model typical.params] \
            [dict keys $tolerances]} committed]} {
        puts "model: $committed"
        exit 1
    }
    lassign [measure::params_drift $fresh $committed $tolerances] drift name
    puts "model: largest drift from model/typical.params is in $name"
    measure::report params_drift $drift
}
