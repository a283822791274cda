# ---------------------------------------------------------------------------
# magic_run.tcl: runs one Tcl script in batch Magic
# ---------------------------------------------------------------------------

set auto_path [linsert $auto_path 0 [pwd]]
if {![info exists env(RP_SCRIPT)] || ![file exists $env(RP_SCRIPT)]} {
    puts stderr "magic_run: RP_SCRIPT names no script"
    exit 2
}
if {[catch {source $env(RP_SCRIPT)} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
