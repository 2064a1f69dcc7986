# ----------------------------------------------------------------------------
# linearity.tcl    held output against column swing over the read levels
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table  [measure::read_table [file join [measure::run_dir] linearity.txt]]
set times  [measure::column $table time]
set out    [measure::column $table out]
set column [measure::column $table column]

# The first held read only sets the stage's starting state.
set reads [lrange [measure::reads $table] 1 end]
if {[llength $reads] < 5} {
    error "linearity: [llength $reads] judged reads, five needed"
}

set swings {}
set held {}
foreach read $reads {
    lappend swings [measure::read_swing $times $column $read]
    lappend held [measure::value_at $times $out [dict get $read finish]]
}

measure::report inl_pct [measure::nonlinearity_pct $swings $held 0.5]

# ----------------------------------------------------------------------------
# Residuals from the fitted line, for the datasheet plot
# ----------------------------------------------------------------------------

lassign [measure::line_fit $swings $held] slope intercept
set residuals [open [file join [measure::run_dir] linearity_residuals.txt] w]
puts $residuals "swing_v held_v residual_mv"
foreach swing $swings value $held {
    set residual [expr {($value - ($slope * $swing + $intercept)) * 1e3}]
    puts $residuals [format "%.6f %.7f %.4f" $swing $value $residual]
}
close $residuals
