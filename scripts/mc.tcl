# Offset before and after trim over mismatch samples

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here range.tcl]

namespace eval mc {
    variable thr_max 15
}

# Read the found code from a trim table's last row
proc mc::code {table} {
    set level [wave::threshold $table clk]
    set code 0
    foreach bit {6 5 4 3 2 1 0} {
        set value [lindex [wave::column $table code$bit] end]
        set code [expr {2 * $code + ($value > $level ? 1 : 0)}]
    }
    return $code
}

# Read the signed residual that the trim post script printed
proc mc::residual {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^signed_uv = (\S+)$} $text -> value] && [string is double -strict $value]} {
        return [expr {$value * 1e-6}]
    }
    return {}
}

# Gather one corner: the DAC's line and every sample's code and residual
proc mc::corner {folder corner} {
    set sweep [range::read [file join $folder dac spec dac $corner dac_sweep.txt]]
    set low [range::zero $sweep 0]
    set high [range::zero $sweep 127]
    set step [expr {($high - $low) / 127.0}]
    if {$step <= 0} {
        error "mc: the DAC line at $corner does not rise with code"
    }
    set samples {}
    set runs [glob -nocomplain -directory [file join $folder trim spec trim] -type d ${corner}_sample_*]
    if {[llength $runs] == 0} {
        error "mc: no trim samples at $corner under $folder"
    }
    foreach run [lsort -dictionary $runs] {
        regexp {_sample_(\d+)$} $run -> number
        set residual [residual [file join $run post.log]]
        if {$residual eq "" || ![file readable [file join $run trim_wave.txt]]} {
            lappend samples [list $number {} {} {}]
            continue
        }
        set code [code [wave::read [file join $run trim_wave.txt]]]
        set untrimmed [expr {$residual - ($code - 64) * $step}]
        lappend samples [list $number $untrimmed $code $residual]
    }
    return [list $step $samples]
}

# Mean and sample sigma of a list
proc mc::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mc: fewer than two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# Print one corner's table and summary, and return its figures
proc mc::report {corner step samples} {
    variable thr_max
    puts [format "mc: %s, step %.4f mV" $corner [expr {$step * 1e3}]]
    puts [format "%8s %14s %6s %14s %10s" sample untrimmed_uv code residual_uv spare]
    set offsets {}
    set codes {}
    set residuals {}
    set spares {}
    set missing 0
    foreach sample $samples {
        lassign $sample number untrimmed code residual
        if {$untrimmed eq ""} {
            incr missing
            puts [format "%8s %14s %6s %14s %10s" $number "no value" - - -]
            continue
        }
        set spare [expr {min($code, 127 - $thr_max - $code)}]
        lappend offsets $untrimmed
        lappend codes $code
        lappend residuals $residual
        lappend spares $spare
        puts [format "%8s %14.1f %6d %14.1f %10d" $number [expr {$untrimmed * 1e6}] $code [expr {$residual * 1e6}] $spare]
    }
    lassign [spread $offsets] offset_mean offset_sigma
    lassign [spread $codes] code_mean code_sigma
    lassign [spread $residuals] residual_mean residual_sigma
    puts [format "%8s %14.1f %6.1f %14.1f" mean [expr {$offset_mean * 1e6}] $code_mean [expr {$residual_mean * 1e6}]]
    puts [format "%8s %14.1f %6.1f %14.1f" sigma [expr {$offset_sigma * 1e6}] $code_sigma [expr {$residual_sigma * 1e6}]]
    dict create untrimmed_sigma_uv [expr {$offset_sigma * 1e6}] \
        untrimmed_max_uv [expr {[tcl::mathfunc::max {*}[lmap x $offsets {expr {abs($x)}}]] * 1e6}] \
        residual_max_uv [expr {[tcl::mathfunc::max {*}[lmap x $residuals {expr {abs($x)}}]] * 1e6}] \
        spare_steps [tcl::mathfunc::min {*}$spares] \
        no_value $missing
}

proc mc::main {root corners} {
    foreach corner $corners {
        lassign [corner [file join $root $corner] $corner] step samples
        set figures [report $corner $step $samples]
        dict for {name value} $figures {
            puts [format "mc.%s.%s = %.4g" $corner $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/mc.tcl ROOT CORNER..."
        exit 2
    }
    if {[catch {mc::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
