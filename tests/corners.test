# ---------------------------------------------------------------------------
# corners.test: the corner reader on the specification and fixtures
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [pwd] tools corners.tcl]

namespace eval ::cornertest {
    variable limits  [file join signoff rajprim.corners-release.toml]
    variable ciLimits [file join signoff rajprim.corners-ci.toml]
}

# Fixture path, relative as messages give it
proc ::cornertest::case {name} {
    return [file join tests cases $name]
}

# One corner by name, keys sorted
proc ::cornertest::corner {file name} {
    foreach corner [rp::spec::corners $file] {
        if {[dict get $corner name] eq $name} {
            return [lsort -stride 2 $corner]
        }
    }
    error "$file: no corner $name"
}

# ---------------------------------------------------------------------------
# The specification
# ---------------------------------------------------------------------------

test corners-spec-count {a release is signed off on seven corners} -body {
    llength [rp::spec::corners $::cornertest::limits]
} -result 7

test corners-spec-names {corner names in file order} -body {
    lmap corner [rp::spec::corners $::cornertest::limits] {dict get $corner name}
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test corners-spec-ss_cold {ss_cold: res and cap high at -40 C} -body {
    ::cornertest::corner $::cornertest::limits ss_cold
} -result {cap high name ss_cold process ss res high temp -40 vdd 1.2}

test corners-spec-tt {tt: typical passives at 27 C} -body {
    ::cornertest::corner $::cornertest::limits tt
} -result {cap typ name tt process tt res typ temp 27 vdd 1.2}

test corners-spec-ff_hot {ff_hot: res and cap low at 85 C} -body {
    ::cornertest::corner $::cornertest::limits ff_hot
} -result {cap low name ff_hot process ff res low temp 85 vdd 1.2}

test corners-spec-keys {each corner holds exactly the six keys} -body {
    lsort -unique [lmap corner [rp::spec::corners $::cornertest::limits] {
        lsort [dict keys $corner]
    }]
} -result {{cap name process res temp vdd}}

test corners-ci-names {CI runs tt and the four extremes} -body {
    lmap corner [rp::spec::corners $::cornertest::ciLimits] {dict get $corner name}
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test corners-ci-subset {each CI corner equals its release corner} -body {
    lmap corner [rp::spec::corners $::cornertest::ciLimits] {
        expr {[lsort -stride 2 $corner] eq
              [::cornertest::corner $::cornertest::limits [dict get $corner name]]}
    }
} -result {1 1 1 1 1}

test corners-limits-none {the limits file leaves corners to the corner files} -body {
    rp::spec::corners [file join signoff rajprim.limits.toml]
} -returnCodes error -result {signoff/rajprim.limits.toml: no [[corner]] table}

# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

test corners-any-order {keys in any order, other tables skipped} -body {
    rp::spec::corners [::cornertest::case corners_any_order.toml]
} -result {{name ff_cold process ff vdd 1.8 temp -40 res low cap low} {name tt_hot process tt vdd 1.2 temp 100 res typ cap typ}}

test corners-missing-file {a missing file names itself} -body {
    rp::spec::corners [::cornertest::case corners_missing.toml]
} -returnCodes error -result {tests/cases/corners_missing.toml: no such file}

test corners-empty {an empty file has no corner} -body {
    rp::spec::corners [::cornertest::case corners_empty.toml]
} -returnCodes error -result {tests/cases/corners_empty.toml: no [[corner]] table}

test corners-garbled {a garbled line names its line} -body {
    rp::spec::corners [::cornertest::case corners_garbled.toml]
} -returnCodes error -result {tests/cases/corners_garbled.toml:8: garbled line 'vdd 1.2' (want key = value)}

test corners-res-only {res without cap} -body {
    rp::spec::corners [::cornertest::case corners_res_only.toml]
} -returnCodes error -result {tests/cases/corners_res_only.toml:5: corner ss_hot gives res without cap}

test corners-no-vdd {a corner without vdd} -body {
    rp::spec::corners [::cornertest::case corners_no_vdd.toml]
} -returnCodes error -result {tests/cases/corners_no_vdd.toml:5: corner tt has no vdd}

test corners-bad-process {a process the kit lacks} -body {
    rp::spec::corners [::cornertest::case corners_bad_process.toml]
} -returnCodes error -result {tests/cases/corners_bad_process.toml:7: corner tt has unknown process 'nokit' (known: tt, ss, ff)}

test corners-bad-number {a temperature that is no number} -body {
    rp::spec::corners [::cornertest::case corners_bad_number.toml]
} -returnCodes error -result {tests/cases/corners_bad_number.toml:9: temp "27" is not a number}

test corners-unclosed {parameters over two lines} -body {
    rp::spec::corners [::cornertest::case corners_unclosed.toml]
} -returnCodes error -result "tests/cases/corners_unclosed.toml:10: garbled value\
    of params: '\{fx_flo = 2.4e9,' is not a TOML value"

cleanupTests
