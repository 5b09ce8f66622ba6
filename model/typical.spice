* ==============================================================================
* typical.spice : model parameters at tt, for the logic bench
* ==============================================================================
* Typed from the model_params.spice of `signoff sim signoff/ossad.toml model
* --corner tt` on the extracted core (run of 2026-12-23), except the DAC:
* its bit weights are exact and the half cell is at its design value, so the
* code that a search must find follows from model_vos alone.

.param model_a0        = 6125.47
.param model_gbw       = 8.8222e6
.param model_f2        = 2.46565e7
.param model_q2        = 1.09117
.param model_slew_up   = 6.632e6
.param model_slew_down = 7.4663e6
.param model_vos       = 3.47703e-3
.param model_vmid      = 0.4
.param model_lsb       = 0.973451e-3
.param model_half_lsb  = 0.5
.param model_e5        = 0
.param model_e4        = 0
.param model_e3        = 0
.param model_e2        = 0
.param model_e1        = 0
.param model_e0        = 0
.param model_vos_latch = 0
.param model_ron       = 216.892
.param model_iq        = 2.0136e-4
