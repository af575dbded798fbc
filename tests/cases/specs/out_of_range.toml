# ----------------------------------------------------------------------------
# out_of_range.toml   Specification rated past 150 C
# ----------------------------------------------------------------------------

[converter]
name              = "out_of_range"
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

[temperature]
min_c = 27.0
max_c = 175.0

[paper]
fine_lsb_uv          = 430.0
full_scale_loss_pct  = 1.5
dcmp_noise_uv        = 300.0
offset_residue_lsb   = 0.5
noise_margin_sigma   = 5.0
sample_cap_pf        = 0.615
unit_cap_ff          = 0.3
ctcmp_noise_uv       = 157.7
snr_target_db        = 68.0
sndr_db              = 67.12
power_uw             = 204.0
fom_schreier_db      = 179.1
unit_delay_ps        = 50.0
