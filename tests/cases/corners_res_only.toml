# ---------------------------------------------------------------------------
# corners_res_only.toml: a corner with res but no cap
# ---------------------------------------------------------------------------

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
