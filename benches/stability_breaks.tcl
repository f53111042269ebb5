proc fail {message} {
    puts stderr "stability_breaks: $message"
    exit 1
}

# Each loop is broken at the gate of the amplifier input that closes it. The gate is moved to its
# own node, break_TAG, which a 0 V source joins to the old one, and a current source of 0 A
# feeds it. Both are off at DC, so the copy keeps the cell's operating point exactly.
set breaks {
    oravel_tia   XMINM    tia
    oravel_in    XMPB     pin
    oravel_in    XMGB     drain
    oravel_den   XMPB     pin
    oravel_den   XMGB     drain
    oravel_den   XMHB     copy
    oravel_sub   XMPB     nodeb
    oravel_ref   XMMID1   vmid
    oravel_ref   XMCLAMP1 vclamp
    oravel_servo XMNA     servo
}

lassign $argv cells_path breaks_path
file delete -force $breaks_path
if {$cells_path eq "" || $breaks_path eq ""} {
    fail "usage: stability_breaks.tcl CELLS.spice BREAKS.spice"
}
if {[catch {open $cells_path} handle]} { fail "cannot read $cells_path" }
set text [read $handle]
close $handle

# CELL COPIES
set found [dict create]
set cards {}
set cell ""
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set cell [expr {[lsearch -exact $breaks $name] >= 0 ? $name : ""}]
    }
    if {$cell eq ""} continue
    set fields [split $line]
    set extra {}
    foreach {owner device tag} $breaks {
        if {$owner ne $cell || ![string equal -nocase [lindex $fields 0] $device]} continue
        set gate [lindex $fields 2]
        lset fields 2 break_$tag
        set extra [list "vbreak_$tag break_$tag $gate 0" "ibreak_$tag 0 break_$tag 0"]
        dict set found $cell.$device 1
    }
    lappend cards [join $fields] {*}$extra
    if {[regexp -nocase {^\.ends} $line]} { set cell "" }
}

foreach {owner device tag} $breaks {
    if {![dict exists $found $owner.$device]} { fail "no $device in $owner" }
}

set handle [open $breaks_path w]
puts $handle [join $cards \n]
close $handle
