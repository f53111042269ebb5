proc fail {message} {
    puts stderr "bandwidth: $message"
    exit 1
}

# GAINS
proc read_gains {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set gains [dict create]
    foreach line [split [read $handle] \n] {
        if {![regexp {^\s*gain_(low|high)_x([12])_([0-9.]+)khz\s*=\s*(\S*)\s*$} $line -> range input frequency value]} continue
        if {![regexp {^[0-9.]+([eE][-+]?[0-9]+)?$} $value] || ![string is double -strict $value] || $value <= 0} {
            fail "unreadable gain in '$line'"
        }
        dict lappend gains $range,$input [list $frequency $value]
    }
    close $handle
    return $gains
}

# CROSSING
# Linear in dB against log frequency, between the last point above -3 dB and the first below.
proc crossing {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} { fail "fewer than two frequencies" }
    set target [expr {-20.0 * log10(sqrt(2.0))}]
    lassign [lindex $points 0] f0 g0
    set d0 [expr {20.0 * log10($g0)}]
    if {$d0 < $target} { fail "already below -3 dB at the lowest frequency, $f0 kHz" }
    foreach point [lrange $points 1 end] {
        lassign $point f1 g1
        set d1 [expr {20.0 * log10($g1)}]
        if {$d1 < $target} {
            set share [expr {($d0 - $target) / ($d0 - $d1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
        lassign [list $f1 $d1] f0 d0
    }
    fail "no -3 dB crossing up to $f0 kHz"
}

set path [expr {$argc ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] run.log]}]
set gains [read_gains $path]
set lines {}
# The row takes the worse input in each range.
foreach range {low high} {
    set worst ""
    foreach input {1 2} {
        if {![dict exists $gains $range,$input]} { fail "no gains for input $input at the $range range" }
        set bandwidth [crossing [dict get $gains $range,$input]]
        lappend lines [format "bw_%s_x%d_khz = %.4g" $range $input $bandwidth]
        if {$worst eq "" || $bandwidth < $worst} { set worst $bandwidth }
    }
    lappend lines [format "bw_%s_khz = %.4g" $range $worst]
}
puts [join $lines \n]
