# ---------------------------------------------------------------------------
# corners_bad_number.toml: a temperature written as a string
# ---------------------------------------------------------------------------

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = "27"
