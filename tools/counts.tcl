# ---------------------------------------------------------------------------
# counts.tcl: prints the test count line that ends make test
# ---------------------------------------------------------------------------

set file [lindex $argv 0]
if {$file eq "" || ![file readable $file]} {
    puts "0 passed, 0 failed (no test counts: the tcltest suite did not finish)"
    exit 1
}
set in [open $file]
set words [string trim [read $in]]
close $in
if {![regexp {^(\d+) (\d+)$} $words -> passed failed]} {
    puts "0 passed, 0 failed (unreadable test counts in $file)"
    exit 1
}
puts "$passed passed, $failed failed"
