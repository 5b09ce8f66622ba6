* ==============================================================================
* ossad_top.spice : OSSAD buffer as its Verilog-A model
* ==============================================================================
* Same ports as the transistor ossad_top. VDDD and VSSD are unused, because the
* model has no interface cells. The parameters come from a file of .param lines
* that the deck includes first (model/typical.spice, or one that the model bench
* writes for its corner).

.subckt ossad_top VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+ BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP
NBUF   VDDA VSSA VIN VCAL VOUT FBIN BIAS_EN TRK CAL FB ZERO
+      B5 B4 B3 B2 B1 B0 HALF STROBE CMP ossad_buffer_model
.ends ossad_top

.model ossad_buffer_model ossad_buffer
+ a0={model_a0} gbw={model_gbw} f2={model_f2} q2={model_q2}
+ slew_up={model_slew_up} slew_down={model_slew_down}
+ vos={model_vos} vmid={model_vmid} lsb={model_lsb} half_lsb={model_half_lsb}
+ e5={model_e5} e4={model_e4} e3={model_e3} e2={model_e2} e1={model_e1} e0={model_e0}
+ vos_latch={model_vos_latch} ron={model_ron} iq={model_iq}
