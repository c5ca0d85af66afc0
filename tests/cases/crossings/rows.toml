# =============================================================================
# rows.toml   Rows for the crossing summary's tests
# =============================================================================

[[corner]]
name = "cold"

[[spec]]
name    = "settle_row"
figure  = "settle.fraction"
max     = 0.40
corners = ["cold", "hot"]

[[spec]]
name    = "lock_row"
figure  = "settle.counter_lock_periods"
max     = 2
corners = ["cold", "hot"]

[[spec]]
name    = "range_row"
figure  = "tune.range_mhz"
min     = 500
corners = ["hot"]

[[spec]]
name   = "fmax_row"
figure = "tune.fmax_ghz"
max    = 1.8

[[spec]]
name   = "fneg_row"
figure = "tune.fneg_ghz"
max    = 1.85

[[spec]]
name    = "decisions_row"
figure  = "mc.decision_errors"
max     = 0
corners = ["fast"]

[[spec]]
name    = "handover_row"
figure  = "mc.handover_reads"
min     = 1
corners = ["fast"]
