# ----------------------------------------------------------------------------
# missing_field.toml   Specification without its upper supply limit
# ----------------------------------------------------------------------------

[converter]
name              = "missing_field"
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
vref      = "vdd"

[temperature]
min_c = 27.0
max_c = 27.0
