# Record figure tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records_math.tcl]

proc rounded {value} {
    format %.4g $value
}

test inl-known {a bow of 2 mV at the middle of a 1 V line reads 0.2% there} -body {
    lassign [endpoint_inl {0.0 0.5 1.0} {0.0 0.502 1.0}] worst level
    list [rounded $worst] $level
} -result {0.2 0.5}

test inl-sign {a reading below the line keeps its sign} -body {
    lassign [endpoint_inl {0.02 0.5 1.0} {0.02 0.499 1.0}] worst level
    rounded $worst
} -result -0.1

test inl-offset-gain {offset and gain alone give no INL} -body {
    lassign [endpoint_inl {0.02 0.4 0.7 1.0} {0.13 0.89 1.49 2.09}] worst level
    expr {abs($worst) < 1e-9}
} -result 1

test inl-worst-either-order {the larger of two bows is kept, in either order} -body {
    lassign [endpoint_inl {0 1 2 3 4} {0 1.01 2 2.97 4}] first
    lassign [endpoint_inl {0 1 2 3 4} {0 0.97 2 3.01 4}] second
    list [rounded $first] [rounded $second]
} -result {-0.75 -0.75}

test inl-garbled {a reading that is not a number fails} -body {
    catch {endpoint_inl {0 0.5 1} {0 0.5v 1}}
} -result 1

test inl-missing {a level without its reading fails} -body {
    catch {endpoint_inl {0 0.5 1} {0 0.5}}
} -result 1

test deviation-known {readings of 0.998 and 1.001 against 1.0 give -0.2%} -body {
    rounded [worst_deviation {1.001 0.998} 1.0]
} -result -0.2

test deviation-either-order {the worst is found in either order} -body {
    list [rounded [worst_deviation {0.999 1.003} 1.0]] [rounded [worst_deviation {1.003 0.999} 1.0]]
} -result {0.3 0.3}

test deviation-garbled {a garbled reading fails} -body {
    catch {worst_deviation {1.0 nanx} 1.0}
} -result 1

test deviation-empty {no readings fail} -body {
    catch {worst_deviation {} 1.0}
} -result 1

test spread-known {readings of 1, 2, 3 and 4 spread by 1.291 about their mean} -body {
    rounded [spread {1 2 3 4}]
} -result 1.291

test spread-offset {an offset common to every reading leaves the spread} -body {
    rounded [spread {1.0001 0.9999 1.0003 0.9997}]
} -result 0.0002582

test spread-garbled {a garbled reading fails} -body {
    catch {spread {1.0 2.0x 3.0}}
} -result 1

test spread-one {a single reading fails} -body {
    catch {spread {1.0}}
} -result 1

cleanupTests
