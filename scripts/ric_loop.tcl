# RIC loop gain

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

# Copy ric_bias with the replica-to-degenerated-branch gate line cut open
proc open_copy {netlist} {
    set inside 0
    set copy {}
    set cut 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s+ric_bias\s} $line]} {
            set inside 1
            lappend copy "[string map {"ric_bias " "ric_bias_open "} $line] loop_gate"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend copy ".ends ric_bias_open"
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] Xrb]} {
            if {[lindex $fields 2] ne "vb_cs"} {
                error "ric_loop: Xrb gate is [lindex $fields 2], not vb_cs"
            }
            set fields [lreplace $fields 2 2 loop_gate]
            set line [join $fields]
            incr cut
        }
        lappend copy $line
    }
    if {!$inside || $cut != 1} {
        error "ric_loop: no ric_bias with one Xrb in the netlist"
    }
    return [join $copy \n]
}

set folder $::env(SIGNOFF_DIR)
set channel [open $::env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel

# Write the deck
set deck [file join $folder ric_loop.sp]
set channel [open $deck w]
puts $channel "RIC loop gain, broken at the degenerated device's gate
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
[open_copy $netlist]

* supply and enable
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}

* bias with its loads: the RF stage and the offset core's bias diode
Xbias en vb_cs vb_cg ib_core vdd 0 loop_gate ric_bias_open
Xstage rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
Rport rf_in 0 50
Rload vdd rf_load 100
Xdio ib_core ib_core 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=1.8p ad=1.7p ps=12.6u pd=10.7u

* injection at the cut, y toward the gate and x back from the loop
Vinj loop_gate vb_cs dc 0 ac 1
Iinj 0 loop_gate dc 0 ac 0

.control
set wr_singlescale
ac dec 20 1k 10g
let vx_re = real(v(vb_cs))
let vx_im = imag(v(vb_cs))
let vy_re = real(v(loop_gate))
let vy_im = imag(v(loop_gate))
wrdata [file join $folder loop_voltage.txt] vx_re vx_im vy_re vy_im
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 10g
let ip_re = real(i(vinj))
let ip_im = imag(i(vinj))
wrdata [file join $folder loop_current.txt] ip_re ip_im
.endc
.end"
close $channel

# Run it
puts "ric_loop: running $deck"
if {[catch {exec ngspice -b $deck > [file join $folder ric_loop.log] 2>@1} message]} {
    puts stderr "ric_loop: ngspice failed: $message"
    exit 1
}
set figures [loopgain::margins [loopgain::read [file join $folder loop_voltage.txt] [file join $folder loop_current.txt]]]
dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
