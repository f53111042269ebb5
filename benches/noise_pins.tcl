proc fail {message} {
    puts stderr "noise_pins: $message"
    exit 1
}

# Nodes after "--" are left unheld: each is the far side of a zero-volt ammeter, and holding
# both ends of a voltage source through inductors makes a loop with no operating point.
lassign $argv read_path pins_path
set rest [lrange $argv 2 end]
set split [lsearch -exact $rest --]
if {$split < 0} {
    set lines $rest
    set free {}
} else {
    set lines [lrange $rest 0 [expr {$split - 1}]]
    set free [lrange $rest [expr {$split + 1}] end]
}
file delete -force $pins_path
if {$read_path eq "" || $pins_path eq "" || [llength $lines] == 0} {
    fail "usage: noise_pins.tcl READ.ic PINS.spice LINE... \[-- FREE...\]"
}

# READ LEVELS
if {[catch {open $read_path} handle]} { fail "cannot read $read_path" }
set levels [dict create]
foreach line [split [read $handle] \n] {
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value] || ![string is double -strict $value]} {
        fail "unparsed line '$line'"
    }
    dict set levels $node $value
}
close $handle

# SEQUENCER OUTPUTS
set cards {}
foreach name $lines {
    if {![dict exists $levels xdut.$name]} { fail "no level for xdut.$name" }
    lappend cards "vline_$name xdut.$name 0 [dict get $levels xdut.$name]"
}

foreach name $free {
    if {![dict exists $levels xdut.$name]} { fail "no level for xdut.$name" }
}

# PINS
# Every other node of the device but the sequencer's own.
set count 0
dict for {node value} $levels {
    if {![string match xdut.* $node] || [string match xdut.xseq.* $node]} continue
    if {[string range $node 5 end] in $lines || [string range $node 5 end] in $free} continue
    incr count
    lappend cards "lpin$count $node pin$count 1e12" "vpin$count pin$count 0 $value"
}
if {$count == 0} { fail "no node of xdut in $read_path" }

set handle [open $pins_path w]
puts $handle [join $cards \n]
close $handle
