#-----------------------------------------------------------------------
# search.tcl            constraint search on a grid of slews
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # Bounded bisection: steps from a seeded bracket, and from the wide
    # bracket of the first grid point
    variable search_steps       6
    variable first_steps        9
    variable first_bracket      {-0.5 1.0}
    variable pulse_bracket      {0.02 3.0}
    variable seed_span          0.15
    variable seed_span_per_ramp 0.45
}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

# Bounded bisection on an offset: the low end must fail and the high end
# pass. Returns the smallest offset seen to pass.
proc tumble::char::bounded_search {simulate low high steps} {
    set at_low [{*}$simulate $low]
    set at_high [{*}$simulate $high]
    foreach outcome [list $at_low $at_high] {
        if {$outcome ni {pass fail}} {
            error "char: constraint outcome '$outcome' is not pass or fail"
        }
    }
    if {$at_low eq $at_high} {
        error "char: constraint bracket $low to $high ns has ends that agree ($at_low)"
    }
    if {$at_low eq "pass"} {
        error "char: constraint bracket $low to $high ns passes at its low end"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set outcome [{*}$simulate $middle]
        switch -- $outcome {
            pass    {set high $middle}
            fail    {set low $middle}
            default {error "char: constraint outcome '$outcome' is not pass or fail"}
        }
    }
    return $high
}

# Seed of grid point i, j from the points found before it, with the
# change of ramp that it has not followed. Along the first row and the
# first column the neighbour is taken as it is; inside the grid the
# plane through the three neighbours gives the seed, which follows the
# change of D (or RN) ramp, and the change of CLK ramp remains.
proc tumble::char::grid_seed {found i j data_slews clock_slews} {
    set clock_change [expr {$j == 0 ? 0.0
        : abs([ramp [lindex $clock_slews $j]] - [ramp [lindex $clock_slews $j-1]])}]
    if {$i == 0} {
        return [list [dict get $found 0,[expr {$j - 1}]] $clock_change]
    }
    if {$j == 0} {
        set data_change [expr {abs([ramp [lindex $data_slews $i]] - [ramp [lindex $data_slews $i-1]])}]
        return [list [dict get $found [expr {$i - 1}],0] $data_change]
    }
    set left     [dict get $found $i,[expr {$j - 1}]]
    set above    [dict get $found [expr {$i - 1}],$j]
    set diagonal [dict get $found [expr {$i - 1}],[expr {$j - 1}]]
    return [list [expr {$left + $above - $diagonal}] $clock_change]
}

# Bracket of one grid point, seeded by the neighbouring point's result
proc tumble::char::seeded_bracket {previous ramp_change} {
    variable seed_span
    variable seed_span_per_ramp
    set span [expr {$seed_span + $seed_span_per_ramp * $ramp_change}]
    return [list [expr {$previous - $span}] [expr {$previous + $span}]]
}
