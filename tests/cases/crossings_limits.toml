# =============================================================================
# crossings_limits.toml   Limits included by crossings_rows.toml
# =============================================================================

kind = "models"

[[corner]]
name    = "tt_027C_1v80"
process = "tt"

[[spec]]
name   = "band_high"
figure = "bands.fmax_ghz"
min    = 2.15
unit   = "GHz"

[[spec]]
name    = "amplitude"
figure  = "amplitude.amp_min_v"
min     = 0.5
unit    = "V"
samples = 10

[[spec]]
name   = "prescaler"
figure = "prescaler.ratio"
min    = 15.95
max    = 16.05
