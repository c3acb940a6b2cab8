# The constraint search's bracket rule, with stand-in pass functions and no ngspice

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char search.tcl]

# passes at and above the limit, and counts its calls
proc above {limit x} {
    incr ::calls
    return [expr {$x >= $limit}]
}

proc never {x} {
    incr ::calls
    return 0
}

# both ends, then seven halvings, since 64 ps over 2^6 rounds to just above 1 ps
test bracket-inside {a limit inside the first bracket, found to 1 ps} -body {
    set ::calls 0
    set found [search::limit setup {above 0.3137} 0.3 0.032 0.001 8]
    list [expr {$found >= 0.3137 && $found - 0.3137 <= 0.001}] $::calls
} -result {1 9}

# 100 ps past the bracket's upper end: the bracket moves up to 0.332 to 0.460, then halves
test bracket-outside {a limit 100 ps above the first bracket, still found to 1 ps} -body {
    set ::calls 0
    set found [search::limit setup {above 0.432} 0.3 0.032 0.001 8]
    list [expr {$found >= 0.432 && $found - 0.432 <= 0.001}] [expr {$::calls > 8}]
} -result {1 1}

test bracket-outside-below {a limit 100 ps below the first bracket} -body {
    set found [search::limit hold {above 0.168} 0.3 0.032 0.001 8]
    expr {$found >= 0.168 && $found - 0.168 <= 0.001}
} -result 1

test bracket-never {a pass function that never passes stops with the constraint's name} -body {
    set ::calls 0
    list [catch {search::limit "hv_dfrbp_1 setup_rising rise at 0.2 ns related, 0.2 ns constrained" never 0.3 0.032 0.001 8} message] \
        $message $::calls
} -result {1 {hv_dfrbp_1 setup_rising rise at 0.2 ns related, 0.2 ns constrained: fails at both ends of every bracket up to 16.5880 to 32.9720 ns, after 8 widenings} 10}

test bracket-always {a pass function that always passes stops as well} -body {
    catch {search::limit removal {above -1e9} 0.3 0.032 0.001 2} message
    set message
} -result {removal: passes at both ends of every bracket up to -0.1160 to 0.1400 ns, after 2 widenings}

# seven widenings reach up to 16.588 ns from the first bracket's 0.332 ns
test bracket-widenings-inside {a limit just inside the reach of seven widenings} -body {
    expr {[search::limit setup {above 16.58} 0.3 0.032 0.001 7] - 16.58 <= 0.001}
} -result 1

test bracket-widenings-past {a limit just past the reach of seven widenings} -body {
    catch {search::limit setup {above 16.60} 0.3 0.032 0.001 7}
} -result 1

test bracket-not-monotonic {passing below and failing above is refused} -body {
    catch {search::limit setup {apply {x {expr {$x < 0.3}}}} 0.3 0.032 0.001 8} message
    set message
} -result {setup: passes at 0.2680 ns and fails at 0.3320 ns, so the cell is not monotonic there}

cleanupTests
