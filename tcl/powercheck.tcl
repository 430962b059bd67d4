# lock judgement of the power bench's averaging window
package provide fenring::powercheck 1.0
package require fenring::measure

namespace eval ::fenring::powercheck {}

# Lock over the window from to: every reference edge in it has exactly one divider edge
# within half a reference period, every divider period that ends in the window holds
# ratio output edges, and every phase error (divider edge less reference edge) lies
# within bound. Returns a dict: ok, counts, errors (one {reference error} a reference
# edge), worst (the largest error by magnitude, with its sign) and failures (text).
proc ::fenring::powercheck::judge {ref_edges div_edges clock_edges ratio from to bound} {
    set caller powercheck::judge
    fenring::measure::check_edges $caller reference $ref_edges 2
    fenring::measure::check_edges $caller divider $div_edges 2
    fenring::measure::check_edges $caller output $clock_edges 2
    fenring::measure::check_count $caller ratio $ratio
    foreach {what value} [list "window start" $from "window end" $to bound $bound] {
        fenring::measure::check_number $caller $what $value
    }
    if {$to <= $from} {
        error "$caller: window end $to is not after its start $from"
    }
    if {$bound <= 0} {
        error "$caller: bound must be positive, not $bound"
    }
    set inside [lmap edge $ref_edges {expr {$edge >= $from && $edge <= $to ? $edge : [continue]}}]
    if {[llength $inside] < 2} {
        error "$caller: [llength $inside] reference edges from $from to $to, at least 2 needed"
    }
    set half [expr {[fenring::measure::median [fenring::measure::periods $ref_edges]] / 2.0}]
    set failures {}

    # one divider edge a reference edge
    set errors {}
    foreach ref $inside {
        set near [lmap edge $div_edges {expr {abs($edge - $ref) < $half ? $edge : [continue]}}]
        if {[llength $near] != 1} {
            lappend failures [format "%d divider edges within half a period of the reference edge at %.4f ns" \
                [llength $near] [expr {$ref * 1e9}]]
            continue
        }
        lappend errors [list $ref [expr {[lindex $near 0] - $ref}]]
    }

    # the divider period that ends at each divider edge of the window
    set first [lsearch -sorted -real -bisect $div_edges $from]
    set last [lsearch -sorted -real -bisect $div_edges $to]
    if {$first < 0 || $last <= $first} {
        error "$caller: no divider period ends in the window from $from to $to"
    }
    if {[lindex $clock_edges 0] > [lindex $div_edges $first] || [lindex $clock_edges end] < [lindex $div_edges $last]} {
        error "$caller: the output edges do not cover the window's divider periods"
    }
    lassign [fenring::measure::division_ok $clock_edges [lrange $div_edges $first $last] $ratio 1] count_ok counts
    if {!$count_ok} {
        lappend failures "output edges in the divider periods of the window: [join $counts { }], $ratio expected"
    }

    # phase error
    set worst ""
    foreach pair $errors {
        set error [lindex $pair 1]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    if {$worst ne "" && abs($worst) > $bound} {
        lappend failures [format "phase error of %.2f ps, beyond the bound of %.2f ps" [expr {$worst * 1e12}] [expr {$bound * 1e12}]]
    }
    return [dict create ok [expr {![llength $failures]}] counts $counts errors $errors worst $worst failures $failures]
}

# Side to which a free-running divider drifts from the reference: -1 when its periods run
# shorter than the reference period, 1 otherwise, with their mean period. The period after
# the first steady edge is left out, because the ring's start shortens it by about 5 ps at
# tt. In a mean of four periods that reads about 0.03% fast, as much as the whole offset
# of a start near the target.
proc ::fenring::powercheck::drift {divider index period} {
    set caller powercheck::drift
    fenring::measure::check_edges $caller divider $divider 2
    if {![regexp {^(0|[1-9][0-9]*)$} $index]} {
        error "$caller: index must be a whole number, not '$index'"
    }
    fenring::measure::check_number $caller period $period
    if {$period <= 0} {
        error "$caller: period must be positive, not $period"
    }
    set steady [lrange $divider [expr {$index + 1}] end]
    if {[llength $steady] < 3} {
        error "$caller: [llength $steady] divider edges after the first steady one, at least 3 needed"
    }
    set mean [expr {([lindex $steady end] - [lindex $steady 0]) / ([llength $steady] - 1)}]
    return [list [expr {$mean < $period ? -1 : 1}] $mean]
}
