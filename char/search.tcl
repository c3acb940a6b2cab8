# Constraint search: a seeded bracket, widened until it holds the limit, then bisected

namespace eval search {}

# The least passing value of a constraint, to within the resolution. pass is a command prefix
# called with one candidate value (ns), returning 1 when the cell passes there; a larger value
# must never pass less. The first bracket is the seed plus and minus half, and both its ends are
# simulated before any bisection, because a seed from the neighbouring grid point may lie far
# from this point's limit. A bracket whose ends both pass moves down, one whose ends both fail
# moves up, each time twice as wide, at most widenings times.
proc search::limit {what pass seed half resolution widenings} {
    set low [expr {$seed - $half}]
    set high [expr {$seed + $half}]
    set low_passes [{*}$pass $low]
    set high_passes [{*}$pass $high]
    set width [expr {2.0 * $half}]
    set count 0
    while {$low_passes || !$high_passes} {
        if {$low_passes && !$high_passes} {
            error "$what: passes at [format %.4f $low] ns and fails at [format %.4f $high] ns, so the cell is not monotonic there"
        }
        if {[incr count] > $widenings} {
            set state [expr {$low_passes ? "passes" : "fails"}]
            error [format "%s: %s at both ends of every bracket up to %.4f to %.4f ns, after %d widenings" \
                $what $state $low $high $widenings]
        }
        set width [expr {2.0 * $width}]
        if {$low_passes} {
            set high $low
            set high_passes 1
            set low [expr {$high - $width}]
            set low_passes [{*}$pass $low]
        } else {
            set low $high
            set low_passes 0
            set high [expr {$low + $width}]
            set high_passes [{*}$pass $high]
        }
    }

    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$pass $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}
