# ---------------------------------------------------------------------------
# counts.tcl: prints the test count line that ends make test
# ---------------------------------------------------------------------------

# Without two counts the suite fails, and the line names the reason in a
# form that cannot be read as a count line.
proc unfinished {reason} {
    puts "no test counts, so the suite counts as failed: $reason"
    exit 1
}

set file [lindex $argv 0]
if {$file eq ""} {
    unfinished "no counts file given (tclsh tools/counts.tcl FILE)"
}
if {![file exists $file]} {
    if {[info exists ::env(RP_TESTS)]} {
        unfinished "$file is missing because RP_TESTS chose a subset of the suite"
    }
    unfinished "$file is missing, so the suite did not finish a whole run"
}
if {[catch {open $file} in]} {
    unfinished "$file cannot be read ($in)"
}
set words [string trim [read $in]]
close $in

if {$words eq ""} {
    unfinished "$file is empty"
}
if {![regexp {^(\d+) (\d+)$} $words -> passed failed]} {
    unfinished "$file holds \"[lindex [split $words \n] 0]\", not two counts"
}
puts "$passed passed, $failed failed"
