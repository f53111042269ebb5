# The product's gain sigma: the function bench at ss_cold with 30 mismatch samples, and the mean
# and sigma of the gain error that each sample prints (the first block's four quadrant points,
# see the function bench's measurement). Thirty runs of the longest bench, so not part of CI.
# Usage: tclsh benches/gain_sigma.tcl run ?jobs?
#        tclsh benches/gain_sigma.tcl read FOLDER SAMPLES   (the figures of a finished run)

set start [pwd]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root


proc fail {message} {
    puts stderr "gain_sigma: $message"
    exit 1
}

# Reads the gain error of every sample's log; a log without one fails the run.
proc read_gains {folder samples} {
    set gains {}
    set logs [lsort -dictionary [glob -nocomplain $folder/spec/function/*_sample_*/run.log]]
    foreach log $logs {
        set handle [open $log]
        set text [read $handle]
        close $handle
        # A finite decimal number only: Tcl's own test for a double takes nan and inf.
        if {![regexp -line {^gain_error_pct = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$} $text \
                -> figure]} {
            fail "no gain figure in $log"
        }
        lappend gains $figure
    }
    if {[llength $gains] != $samples} {
        fail "[llength $gains] sample figures in $folder, expected $samples"
    }
    return $gains
}

# Mean and sample sigma, printed as figures.
proc statistics {gains} {
    set count [llength $gains]
    set mean [expr {[tcl::mathop::+ {*}$gains] / double($count)}]
    set sum 0.0
    foreach gain $gains { set sum [expr {$sum + ($gain - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    puts "gain_mean_pct = [format %.4f $mean]"
    puts "gain_sigma_pct = [format %.4f $sigma]"
    puts "gain_range_pct = [format %.4f [tcl::mathfunc::min {*}$gains]]\
        [format %.4f [tcl::mathfunc::max {*}$gains]]"
}

switch -- [lindex $argv 0] {
    read {
        if {$argc != 3 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 2} {
            fail "usage: read FOLDER SAMPLES (at least 2)"
        }
        statistics [read_gains [file join $start [lindex $argv 1]] [lindex $argv 2]]
    }
    run {
        set samples 30
        set jobs [expr {$argc > 1 ? [lindex $argv 1] : 2}]
        set folder build/gain_sigma
        file delete -force $folder
        set command [list signoff sim signoff/oravel.toml function --corner ss_cold \
            --samples $samples -j $jobs --out $folder]
        puts "running: [join $command]"
        # The function row itself may miss at a sample; the run is judged by its figures alone.
        catch {exec {*}$command >@stdout 2>@stderr}
        puts ""
        puts "gain error at ss_cold, $samples samples, in %:"
        statistics [read_gains $folder $samples]
        puts "command: [join $command]"
    }
    default { fail "usage: run ?jobs? | read FOLDER SAMPLES" }
}
