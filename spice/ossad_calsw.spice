* ==============================================================================
* ossad_calsw.spice : input and calibration switches
* ==============================================================================

.subckt ossad_calsw VIN VCAL INP INN OUT TRK CAL FB ZERO VSSA

* ------------------------------------------------------------------------------
* Signal switches
* ------------------------------------------------------------------------------
* S3 lies inside the op-amp loop and S1 sees the pixel through 1 kohm and 3 pF.
* With a 0.6 V signal, body effect leaves little overdrive at ss, -40 C and a
* 1.62 V gate, and W = 5 um holds them to about 0.7 kohm there. Minimum length
* and no more width than that keep their channel charge small.
xs1 VIN  TRK  INP VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3 OUT  FB   INN VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* S2 and S4 pass only VCAL (0.4 V, held by 100 nF) into the op-amp gates of
* 0.1 to 0.3 pF. At W = 1 um they still settle in a few ns and put a fifth of
* the channel charge of S1 and S3 on INP and INN.
xs2 VCAL CAL  INP VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xs4 VCAL ZERO INN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends ossad_calsw
