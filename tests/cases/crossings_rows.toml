# =============================================================================
# crossings_rows.toml   Rows read by the crossings tests
# =============================================================================

include = "tests/cases/crossings_limits.toml"

[library]
cells = ["vco_core",
         "prescaler"]

[[spec]]
name   = "output_swing"
figure = "bands.out_swing_frac"
min    = 0.9
unit   = "of VDD"
at     = {temp = [-40, 125]}
