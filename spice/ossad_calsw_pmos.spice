* ==============================================================================
* ossad_calsw_pmos.spice : input and calibration switches, near-supply variant
* ==============================================================================

* Controls are active low. Every n-well is at VDDA.
.subckt ossad_calsw_pmos VIN VCAL INP INN OUT TRKN CALN FBN ZERON VSSA VDDA

* ------------------------------------------------------------------------------
* Signal switches
* ------------------------------------------------------------------------------
* S1 and S3 pass 1.0 to 1.4 V with the gate at VSSA. The worst case is 1.0 V
* at ss, -40 C and 1.98 V, where the n-well's body effect is greatest and a
* standard pfet does not conduct. The lvt device at L 0.35 gives about 3.6
* kohm for 5 um there, so five fingers of 5 um leave margin under 1 kohm.
* S1 and S3 are alike, so their channel charge cancels across INP and INN.
* Each finger is its own instance, so that each draws its own mismatch.
xs1a INP  TRKN VIN  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1b INP  TRKN VIN  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1c INP  TRKN VIN  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1d INP  TRKN VIN  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1e INP  TRKN VIN  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3a INN  FBN  OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3b INN  FBN  OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3c INN  FBN  OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3d INN  FBN  OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3e INN  FBN  OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* S2 and S4 pass only VCAL (1.2 V, held by 100 nF) into the op-amp gates. One
* finger settles them in a few ns and puts a fifth of S1's channel charge on
* INP and INN.
xs2  INP  CALN  VCAL VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs4  INN  ZERON VCAL VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ossad_calsw_pmos
