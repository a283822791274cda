# ---------------------------------------------------------------------------
# corners_any_order.toml: keys in any order among other tables
# ---------------------------------------------------------------------------

kind = "analog"

[[spec]]
name = "cg"
about = """two
lines"""
values = [1,
  2]

[[corner]]
params = {fx_flo = 2.4e9, fx_lo_amp = 1.2}  # fixture
temp = -40
cap = 'low'
vdd = 1.8
res = "low"
process = "ff"   # fast corner
name = "ff_cold"

[[cell]]
name = "rp_pair"

[[corner]]
temp = 1_00
name = "tt_hot"
vdd = 1.2
process = "tt"
