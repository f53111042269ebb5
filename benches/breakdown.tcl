# Feedthrough at ss_cold with mismatch kept in one group of blocks at a time. Each group runs on
# copies of the netlists in build/breakdown, where every device of the other blocks has its
# mismatch switched off (mm_ok=0). The copies are schematics, so the drawn core is replaced by
# its schematic here (--schematic), since its extracted netlist is written by signoff itself.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set groups {
    receivers  {oravel_in oravel_den}
    core       {oravel_core}
    output     {oravel_sub oravel_tia oravel_servo}
    reference  {oravel_ref}
}
set cells {oravel_ref oravel_in oravel_den oravel_core oravel_sub oravel_tia oravel_servo}
set samples 30
# From the command line: tclsh benches/breakdown.tcl ?jobs? ?group ...?, the parallel runs of
# each group and the groups to run. A group not named is read from its folder of an earlier run
# (on the same netlists), and the table says which groups were run now.
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set chosen [lrange $argv 1 end]

proc fail {message} {
    puts stderr "breakdown: $message"
    exit 1
}
foreach group $chosen {
    if {![dict exists $groups $group]} { fail "no group $group" }
}

# NETLIST COPIES
proc quiet_copy {source target} {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set out [open $target w]
    set changed 0
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s.*\s(sg13_(lv|hv)_(n|p)mos|cap_cmim|rhigh)\s} "$line "]} {
            append line " mm_ok=0"
            incr changed
        }
        puts $out $line
    }
    close $out
    return $changed
}

# FIGURES
# mean + 3 sigma is signoff's own statistic, read from its values table. Mean and sigma are
# computed here from the figure that each sample printed, for the table only.
proc read_row {folder samples} {
    set path $folder/spec/values.csv
    if {[catch {open $path} handle]} { fail "no values table at $path" }
    # A 3sigma row has two lines, mean - 3 sigma and mean + 3 sigma, so the larger is taken.
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^feedthrough,"[^"]*",([^,]+),} $line -> number]} {
            if {![string is double -strict $number]} { fail "unreadable value in '$line'" }
            lappend values $number
        }
    }
    close $handle
    if {[llength $values] == 0} { fail "no feedthrough row in $path" }
    set value [tcl::mathfunc::max {*}$values]

    set figures {}
    foreach log [glob -nocomplain $folder/spec/feedthrough/*_sample_*/run.log] {
        set handle [open $log]
        set text [read $handle]
        close $handle
        # A finite decimal number only: Tcl's own test for a double takes nan and inf.
        if {![regexp -line {^feedthrough_pct_fs = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$} \
                $text -> figure]} {
            fail "no figure in $log"
        }
        lappend figures $figure
    }
    if {[llength $figures] != $samples} {
        fail "[llength $figures] sample figures in $folder, expected $samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$figures] / double($samples)}]
    set sum 0.0
    foreach figure $figures { set sum [expr {$sum + ($figure - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ($samples - 1))}]
    return [list $mean $sigma $value]
}

set rows {}
set ran {}
foreach {group members} $groups {
    set folder build/breakdown/$group
    set command [list signoff sim signoff/oravel.toml feedthrough --corner ss_cold \
        --samples $samples -j $jobs --schematic -D netlists=$folder/netlist --out $folder/signoff]
    if {[llength $chosen] > 0 && $group ni $chosen} {
        lappend rows $group [join $members ", "] {*}[read_row $folder/signoff $samples] [join $command]
        continue
    }
    lappend ran $group
    file delete -force $folder
    file mkdir $folder/netlist
    foreach cell $cells {
        set source build/netlist/$cell.spice
        if {![file exists $source]} { fail "$source is missing, run make netlists" }
        if {$cell in $members} {
            file copy $source $folder/netlist/$cell.spice
        } elseif {[quiet_copy $source $folder/netlist/$cell.spice] == 0} {
            fail "no device lines found in $source"
        }
    }
    puts "running: [join $command]"
    # signoff exits non-zero where the row is missed, so the run is judged by its figures:
    # read_row fails unless every sample printed one.
    catch {exec {*}$command >@stdout 2>@stderr}
    lappend rows $group [join $members ", "] {*}[read_row $folder/signoff $samples] [join $command]
}

# TABLE
puts ""
puts [format "%-10s %-36s %8s %8s %12s" group blocks mean sigma "mean+3sigma"]
foreach {group members mean sigma value command} $rows {
    puts [format "%-10s %-36s %8.2f %8.2f %12.2f" $group $members $mean $sigma $value]
}
puts ""
puts "Feedthrough in % FS, ss_cold, $samples samples, core as schematic. Run now: [join $ran {, }];"
puts "the others were read from their folders. Commands:"
foreach {group members mean sigma value command} $rows {
    puts "  $group: $command"
}
