# ---------------------------------------------------------------------------
# corners_bad_process.toml: a corner of a process the kit lacks
# ---------------------------------------------------------------------------

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 27
