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
* 1.62 V gate. Three rings (W 5.16) hold them near 0.7 kohm there and keep the
* gate area of the rectangular W 5 switch, so the channel charge stays small.
* S1 and S3 are drawn alike, so their charge cancels across INP and INN.
* 3 rings, a 0.28, L 0.15
xs1 INP  TRK  VIN  VSSA sky130_fd_pr__nfet_01v8 w=5.16 l=0.15 ad=0.235 as=2.897 pd=3.36 ps=21.72
* 3 rings, a 0.28, L 0.15
xs3 INN  FB   OUT  VSSA sky130_fd_pr__nfet_01v8 w=5.16 l=0.15 ad=0.235 as=2.897 pd=3.36 ps=21.72

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* S2 and S4 pass only VCAL (0.4 V, held by 100 nF) into the op-amp gates of
* 0.1 to 0.3 pF. The least ring settles them in a few ns and puts a third of
* the channel charge of S1 and S3 on INP and INN.
* 1 ring, a 0.28, L 0.15
xs2 INP  CAL  VCAL VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24
* 1 ring, a 0.28, L 0.15
xs4 INN  ZERO VCAL VSSA sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12 ps=7.24

.ends ossad_calsw
