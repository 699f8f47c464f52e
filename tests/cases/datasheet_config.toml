# Rows of the datasheet's test run, each with the bench that gives it
[[spec]]
name = "efficiency"
figure = "sine.eff_pct"

[[spec]]
name = "efficiency_3v6"
figure = "sine.eff_pct"

[[spec]]
name = "efficiency_mismatch"
figure = "sine.eff_pct"

[[spec]]
name = "bandwidth"
figure = "loop.bw_mhz"

[[spec]]
name = "loop_crossing"
figure = "loop.ugf_mhz"

[[spec]]
name = "phase_margin_unloaded"
figure = "loop.pm_deg"

[[spec]]
name = "psrr"
figure = "ripple.psrr_db"

[[spec]]
name = "iq_trimmed"
figure = "iq.iq_ma"

[[spec]]
name = "dead_time"
figure = "drivers.dead_ns"

[[spec]]
name = "tracking_error"
figure = "model.track_err_pct"
