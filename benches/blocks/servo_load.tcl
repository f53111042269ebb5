proc fail {message} {
    puts stderr "servo_load: $message"
    exit 1
}

# Runs servo_load.sp at the three corners from the project's root, on build/netlist or on the
# netlist folder given.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set netlists [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/netlist"}]]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] servo_load.[pid]]
file mkdir $work

# SPICEINIT
set handle [open $work/.spiceinit w]
puts $handle "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi $models/osdi/$model.osdi"
}
close $handle

set handle [open [file join $root benches blocks servo_load.sp]]
set deck [read $handle]
close $handle

# CORNERS
set worst 0
foreach {corner process resistor capacitor supply} {
    tt mos_tt res_typ cap_typ 1.2
    ss_cold mos_ss res_wcs cap_wcs 1.08
    ff_hot mos_ff res_bcs cap_bcs 1.32
} {
    set text [string map [list mos_tt $process res_typ $resistor cap_typ $capacitor \
        ../../build/netlist $netlists {.param vdd=1.2} ".param vdd=$supply"] $deck]
    set handle [open $work/$corner.sp w]
    puts $handle $text
    close $handle
    if {[catch {exec sh -c "cd $work && ngspice -b $corner.sp" 2>@1} log]} {
        fail "ngspice failed at $corner"
    }
    set offsets [regexp -all -inline -line {^load_offset_mv = (\S+)} $log]
    set levels [regexp -all -inline -line {^temp (\S+) C: vrst (\S+) V} $log]
    if {[llength $offsets] != 6 || [llength $levels] != 9} { fail "no load level at $corner" }
    foreach {- offset} $offsets {- temperature vrst} $levels {
        puts [format "%-8s %3s C  vrst %.4f V  load_offset_mv = %+.2f" $corner $temperature $vrst $offset]
        if {abs($offset) > abs($worst)} { set worst $offset }
    }
}
puts [format "load_offset_worst_mv = %+.2f" $worst]
file delete -force $work
