# ----------------------------------------------------------------------------
# low_supply.toml   fine_11b converter on a made-up 1.2 V supply
# ----------------------------------------------------------------------------

[converter]
name              = "low_supply"
resolution_bits   = 11
sample_rate_msps  = 20.0
first_stage_bits  = 7
fine_bits         = 3
redundancy_lsb    = 4
slope_units       = 4
calibration_units = 32
unit_pairs        = 6

[supply]
vdd_v     = 1.2
vdd_min_v = 1.1
vdd_max_v = 1.3
vref      = "vdd"

[temperature]
min_c = -40.0
max_c = 125.0

[fine]
slope_budget_ns = 14.0
last_tap_guess  = 20
wake_up_ns      = 7.1
tap_stages      = 2

[kit]
name     = "sky130A"
unit_cap = "sky130_fd_pr__cap_mim_m3_1"
