# ----------------------------------------------------------------------------
# model_fe.toml   design inputs for the loop model tests
# ----------------------------------------------------------------------------

[converter]
full_scale_vpp   = 0.8
bits             = 8
gain_k           = 32
reference_v      = 0.100
threshold_v      = 0.065
sample_rate_hz   = 250e3
band_hz          = 15.625e3
tone_hz          = 1e3
startup_dbfs     = -6.0

[operation]
tracking_s       = 0.1
lowest_hz        = 10.0

[capacitors]
unit_um          = 5.0
c1_units         = 32
cf_units         = 1
c2_units         = 1
