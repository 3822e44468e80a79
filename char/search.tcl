#-----------------------------------------------------------------------
# search.tcl            constraint search on a grid of slews
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # Brackets of the first grid point; the others are seeded by their
    # neighbours, with a first step that grows with the change of ramps
    variable first_bracket       {-0.5 1.0}
    variable pulse_bracket       {0.02 3.0}
    variable first_step          0.02
    variable first_step_per_ramp 0.05
    variable seed_span           0.15
    variable seed_span_per_ramp  0.45

    # Seed and first step of the first grid point of each search, in ns
    variable first_seed {
        setup          {0.1 0.1}
        hold           {0.0 0.1}
        high           {0.2 0.1}
        low            {0.2 0.1}
        recovery       {0.0 0.1}
        removal        {0.2 0.1}
        reset_low      {0.2 0.1}
        reset_low_high {0.2 0.1}
    }

    # The search ends once the passing and failing offsets lie this close
    # (ns): at the first grid point, and elsewhere. A grid point may take
    # at most step_limit steps.
    variable first_resolution    0.002
    variable resolution          0.005
    variable step_limit          20
}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

# Search on a step's outcome and figure, the amount by which it misses
# its rule (constraint.tcl, tumble::char::assess). A passing step has a
# figure of at most 0 and a failing one a positive figure, and either may
# have none. Offsets that pass lie above those that fail. The next offset
# is where the figure, taken as straight, crosses 0: between a failing
# and a passing step where both have figures (false position), else
# through the two passing steps nearest the limit. It is
# placed half the resolution past that estimate, on the passing side once
# both sides are seen and on the failing side before, so that a good
# estimate is confirmed by the next step. Without an estimate the search
# steps outward from the seed, doubling each step, and halves the
# bracket once both sides are seen; a step that did not halve the
# bracket is followed by a halving one. With one passing figure, the
# slope of the figure found at the neighbouring point gives the estimate.
# Returns the smallest offset seen to pass, and the slope found here.
proc tumble::char::pushout_search {simulate low high seed first_step resolution limit {slope ""}} {
    if {$low >= $high} {
        error "char: constraint bracket $low to $high ns is empty"
    }
    set seed [expr {min(max($seed, $low), $high)}]
    set steps 0
    set fail_at ""
    set fail_figure ""
    set pass_at ""
    set passes {}
    set before ""
    set at $seed
    set step $first_step

    while {1} {
        lassign [search_step $simulate $at steps $limit] outcome figure
        if {$outcome eq "pass"} {
            if {$pass_at ne "" && $at > $pass_at} {
                error "char: a step at $at ns passed above the passing step at $pass_at ns"
            }
            set pass_at $at
            if {$figure ne ""} {
                set passes [linsert $passes 0 [list $at $figure]]
            }
        } else {
            if {$fail_at ne "" && $at < $fail_at} {
                error "char: a step at $at ns failed below the failing step at $fail_at ns"
            }
            set fail_at $at
            set fail_figure $figure
        }

        # Ends of the bracket, before both sides are seen
        if {$pass_at eq "" && $fail_at == $high} {
            error "char: constraint bracket $low to $high ns fails at its high end"
        }
        if {$fail_at eq "" && $pass_at == $low} {
            error "char: constraint bracket $low to $high ns passes at its low end"
        }
        if {$pass_at ne "" && $fail_at ne "" && $pass_at - $fail_at <= $resolution} {
            return [list $pass_at [figure_slope $passes $fail_at $fail_figure]]
        }

        # Estimate of the limit
        set estimate ""
        set pass_figure [expr {[llength $passes] && [lindex $passes 0 0] == $pass_at
                               ? [lindex $passes 0 1] : ""}]
        if {$fail_figure ne "" && $pass_figure ne "" && $fail_figure > $pass_figure} {
            set estimate [expr {$fail_at + ($pass_at - $fail_at) * $fail_figure
                                / ($fail_figure - $pass_figure)}]
        } elseif {[llength $passes] >= 2} {
            lassign [lindex $passes 0] near near_figure
            lassign [lindex $passes 1] far far_figure
            if {$near_figure > $far_figure} {
                set estimate [expr {$near - $near_figure * ($far - $near) / ($far_figure - $near_figure)}]
            }
        } elseif {[llength $passes] == 1 && $slope ne "" && $slope > 0} {
            lassign [lindex $passes 0] near near_figure
            set estimate [expr {$near + $near_figure / $slope}]
        }

        if {$pass_at eq "" || $fail_at eq ""} {
            # Outward from the seed
            if {$estimate ne "" && $pass_at ne ""} {
                set at [expr {$estimate - $resolution / 2.0}]
            } elseif {$pass_at ne ""} {
                set at [expr {$pass_at - $step}]
            } else {
                set at [expr {$fail_at + $step}]
            }
            set at [expr {min(max($at, $low), $high)}]
            set step [expr {2.0 * $step}]
            continue
        }

        # Within the bracket
        set width [expr {$pass_at - $fail_at}]
        set halved [expr {$before eq "" || $width <= $before / 2.0}]
        if {$halved && $estimate ne ""} {
            set at [expr {$estimate + $resolution / 2.0}]
            set before $width
        } else {
            set at [expr {($fail_at + $pass_at) / 2.0}]
            set before ""
        }
        set margin [expr {min($resolution / 2.0, $width / 4.0)}]
        set at [expr {min(max($at, $fail_at + $margin), $pass_at - $margin)}]
    }
}

# Fall of the figure per ns of offset toward the limit, from the two
# steps nearest it that have figures, or nothing
proc tumble::char::figure_slope {passes fail_at fail_figure} {
    set points $passes
    if {$fail_figure ne ""} {
        set points [linsert $points 0 [list $fail_at $fail_figure]]
    }
    if {[llength $points] < 2} {
        return ""
    }
    lassign [lindex $points 0] near near_figure
    lassign [lindex $points 1] far far_figure
    if {$far == $near || $near_figure <= $far_figure} {
        return ""
    }
    return [expr {($near_figure - $far_figure) / ($far - $near)}]
}

# One step of a search, counted against its limit
proc tumble::char::search_step {simulate at stepsName limit} {
    upvar 1 $stepsName steps
    if {[incr steps] > $limit} {
        error "char: the constraint search took more than $limit steps"
    }
    set result [{*}$simulate $at]
    if {[llength $result] != 2} {
        error "char: constraint step '$result' is no outcome and figure"
    }
    lassign $result outcome figure
    if {$outcome ni {pass fail}} {
        error "char: constraint outcome '$outcome' is not pass or fail"
    }
    if {$figure ne "" && ![finite $figure]} {
        error "char: constraint figure '$figure' is no number"
    }
    if {$outcome eq "pass" && $figure ne "" && $figure > 0} {
        error "char: a passing step has the figure '$figure'"
    }
    if {$outcome eq "fail" && $figure ne "" && $figure <= 0} {
        error "char: a failing step has the figure '$figure'"
    }
    return $result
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

# First step from a seed, for the change of ramp that it has not followed
proc tumble::char::seeded_step {ramp_change} {
    variable first_step
    variable first_step_per_ramp
    return [expr {$first_step + $first_step_per_ramp * $ramp_change}]
}

# Bracket of one grid point around its seed
proc tumble::char::seeded_bracket {seed ramp_change} {
    variable seed_span
    variable seed_span_per_ramp
    set span [expr {$seed_span + $seed_span_per_ramp * $ramp_change}]
    return [list [expr {$seed - $span}] [expr {$seed + $span}]]
}
