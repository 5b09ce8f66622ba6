* ==============================================================================
* ossad_calsw.spice : input and calibration switches
* ==============================================================================
* Every switch is an enclosed gate (square ring) in the p+ guard ring at VSSA,
* standard threshold. W and L are those Magic extracts from the drawn rings;
* the ring count, inner side a and gate length L are given beside each device.
* INP and INN are the drains inside the rings, because they float whenever
* every switch is open (power-down, break before make). The inner diffusion has
* a twelfth of the outer one's junction area and no field-oxide edge towards
* another n+ region, so it leaks least, also after total dose.

.subckt ossad_calsw VIN VCAL INP INN OUT TRK CAL FB ZERO VSSA

* ------------------------------------------------------------------------------
* Signal switches
* ------------------------------------------------------------------------------
* S3 lies inside the op-amp loop and S1 sees the pixel through 1 kohm and 3 pF.
* With a 0.6 V signal, body effect leaves little overdrive at ss, -40 C and a
* 1.62 V gate. Four rings each hold them to about 0.64 kohm there. Three would
* meet 1 kohm at 0.85 kohm, but the field solution of this ring gives 18% less
* W than Magic's, which would leave three rings at the limit. S1 and S3 are
* drawn alike, so their charge cancels across INP and INN. Each ring is its
* own instance, because one device of the summed W reads 20% low in on-
* resistance at ss_cold, where the model's narrow-width terms matter.
* 4 rings each, a 0.28, L 0.15
xs1a INP  TRK  VIN  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs1b INP  TRK  VIN  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs1c INP  TRK  VIN  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs1d INP  TRK  VIN  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs3a INN  FB   OUT  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs3b INN  FB   OUT  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs3c INN  FB   OUT  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
xs3d INN  FB   OUT  VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* S2 and S4 pass only VCAL (0.4 V, held by 100 nF) into the op-amp gates of
* 0.1 to 0.3 pF. The least ring settles them in a few ns and puts a quarter of
* the channel charge of S1 and S3 on INP and INN.
* 1 ring, a 0.28, L 0.15
xs2 INP  CAL  VCAL VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
* 1 ring, a 0.28, L 0.15
xs4 INN  ZERO VCAL VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24

.ends ossad_calsw
