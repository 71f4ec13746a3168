# Mitlux record figures

# Worst INL against the endpoint line through the first and last level, in %
# of the last reading, returned with the level where it falls
proc endpoint_inl {levels readings} {
    if {[llength $levels] < 3 || [llength $levels] != [llength $readings]} {
        error "need at least three levels, each with one reading"
    }
    foreach value [concat $levels $readings] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    set first_level [lindex $levels 0]
    set last_level [lindex $levels end]
    set low [lindex $readings 0]
    set high [lindex $readings end]
    if {$last_level == $first_level || $high == 0} {
        error "the endpoints give no line"
    }
    set slope [expr {($high - $low) / ($last_level - $first_level)}]
    set worst 0.0
    set worst_level $first_level
    set inl {}
    foreach level $levels reading $readings {
        set error [expr {100.0 * ($reading - ($low + $slope * ($level - $first_level))) / $high}]
        lappend inl $error
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_level $level
        }
    }
    return [list $worst $worst_level $inl]
}

# Worst deviation of readings from a reference, in % of the reference
proc worst_deviation {readings reference} {
    if {[llength $readings] == 0} {
        error "no readings"
    }
    if {![string is double -strict $reference] || $reference == 0} {
        error "bad reference: $reference"
    }
    set worst 0.0
    foreach reading $readings {
        if {![string is double -strict $reading]} {
            error "not a number: $reading"
        }
        set error [expr {100.0 * ($reading - $reference) / $reference}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Spread of readings about their mean, the rms of a noise record
# The sample standard deviation, over N - 1.
proc spread {readings} {
    if {[llength $readings] < 2} {
        error "need at least two readings"
    }
    set sum 0.0
    foreach reading $readings {
        if {![string is double -strict $reading]} {
            error "not a number: $reading"
        }
        set sum [expr {$sum + $reading}]
    }
    set mean [expr {$sum / [llength $readings]}]
    set power 0.0
    foreach reading $readings {
        set power [expr {$power + ($reading - $mean) ** 2}]
    }
    return [expr {sqrt($power / ([llength $readings] - 1))}]
}
