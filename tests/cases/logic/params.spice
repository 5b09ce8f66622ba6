* ==============================================================================
* params.spice : model parameters for the parameter reader's tests
* ==============================================================================
.param model_gm1       = 0.3e-3
.param model_vos       = 4.0305e-3
.param model_vmid      = 0.4
.param model_lsb       = 0.97345e-3
.param model_half_lsb  = 0.5
.param model_e5        = 0
.param model_e4        = 0
.param model_e3        = 0
.param model_e2        = 0
.param model_e1        = 0
.param model_e0        = 0
.param model_vos_latch = 0
