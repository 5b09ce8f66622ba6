* ==============================================================================
* typical.spice : model parameters at tt, for the logic bench
* ==============================================================================
* Typed from the model_params.spice of `signoff sim signoff/ossad.toml model
* --corner tt` on the extracted core (run of 2026-12-24), except the DAC:
* its bit weights are exact and the half cell is at its design value, so the
* code that a search must find follows from model_vos alone.

.param model_a0        = 6617.73
.param model_gbw       = 8.19727e6
.param model_f2        = 3.02277e7
.param model_q2        = 0.800013
.param model_slew_up   = 7.63194e6
.param model_slew_down = 7.61139e6
.param model_vos       = 3.91471e-3
.param model_vmid      = 0.4
.param model_lsb       = 1.09299e-3
.param model_half_lsb  = 0.5
.param model_e5        = 0
.param model_e4        = 0
.param model_e3        = 0
.param model_e2        = 0
.param model_e1        = 0
.param model_e0        = 0
.param model_vos_latch = 0
.param model_ron       = 216.892
.param model_iq        = 2.33813e-4
