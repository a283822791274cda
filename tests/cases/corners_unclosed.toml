# ---------------------------------------------------------------------------
# corners_unclosed.toml: parameters spread over two lines
# ---------------------------------------------------------------------------

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {fx_flo = 2.4e9,
  fx_fif = 10e6}
