# ----------------------------------------------------------------------------
# garbled.toml   Specification cut short inside a table header
# ----------------------------------------------------------------------------

[converter]
name              = "garbled"
resolution_bits   = 12
sample_rate_msps  = 64.0
first_stage_bits  = 9
fine_bits         = 3
redundancy_lsb    = 4
slope_units       = 4
calibration_units = 32
unit_pairs        = 6

[sup
