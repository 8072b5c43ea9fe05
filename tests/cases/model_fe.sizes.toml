# ----------------------------------------------------------------------------
# model_fe.sizes.toml   loop sizes for the loop model tests
# ----------------------------------------------------------------------------

[loop]
loop_delay_s     = 180e-9
repeat_wait_s    = 500e-9
settling_tau_s   = 80e-9
ota_gain_vv      = 1000.0
offset_residue_v = 0.2e-3
unit_cap_f       = 50e-15
parasitic_f      = 150e-15
coupling_tau_s   = 0.300

[loop.pseudo_resistance_ohm]
tt               = 5.0e12
ss_cold          = 20.0e12
ff_hot           = 1.5e12
