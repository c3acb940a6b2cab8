# Writes a deliberately wrong reference for a test: a copy of a block's CDL in which the first
# two hv_nand2_1 drive each other's output net.
# tclsh tests/cases/lvs/block_outputs_swapped.tcl IN_CDL OUT_CDL

set master hv_nand2_1
set output 3

proc fail {message} {
    puts stderr "block_outputs_swapped: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tests/cases/lvs/block_outputs_swapped.tcl IN_CDL OUT_CDL"
}
lassign $argv in out
if {![file isfile $in]} {
    fail "no CDL at $in"
}
set handle [open $in]
set lines [split [read $handle] \n]
close $handle

# cards with their continuation lines, as {first last words}
set cards {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set line [lindex $lines $i]
    if {[string match +* $line] && [llength $cards]} {
        lassign [lindex $cards end] first last words
        lset cards end [list $first $i [concat $words [regexp -all -inline {\S+} [string range $line 1 end]]]]
    } else {
        lappend cards [list $i $i [regexp -all -inline {\S+} $line]]
    }
}

# the first two instances of the master
set found {}
foreach card $cards {
    set words [lindex $card 2]
    if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $master} {
        lappend found $card
    }
    if {[llength $found] == 2} {
        break
    }
}
if {[llength $found] < 2} {
    fail "$in holds [llength $found] instance(s) of $master, where the swap needs two"
}
lassign $found one two
set nets [list [lindex $one 2 $output] [lindex $two 2 $output]]
if {[lindex $nets 0] eq [lindex $nets 1]} {
    fail "the first two instances of $master in $in drive one net, [lindex $nets 0]"
}

# the later card first, so that the earlier one keeps its line numbers
foreach card [list $two $one] net [list [lindex $nets 0] [lindex $nets 1]] {
    lassign $card first last words
    lset words $output $net
    set lines [lreplace $lines $first $last [join $words " "]]
}
set handle [open $out w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "swapped [lindex $one 2 0] [lindex $nets 0] and [lindex $two 2 0] [lindex $nets 1]"
