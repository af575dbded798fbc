# ----------------------------------------------------------------------------
# unknown_key.toml   Specification with a common-mode key the reader lacks
# ----------------------------------------------------------------------------

[converter]
name              = "unknown_key"
resolution_bits   = 12
sample_rate_msps  = 64.0
first_stage_bits  = 9
fine_bits         = 3
redundancy_lsb    = 4
slope_units       = 4
calibration_units = 32
unit_pairs        = 6

[supply]
vdd_v     = 0.9
vdd_min_v = 0.9
vdd_max_v = 0.9
vref      = "vdd"
vcm_v     = 0.45

[temperature]
min_c = 27.0
max_c = 27.0
