* ==============================================================================
* ossad_trimdac.spice : 6-bit binary current trim DAC with half cell
* ==============================================================================

.subckt ossad_trimdac VDDA VSSA IBIAS B5 B4 B3 B2 B1 B0 BN5 BN4 BN3 BN2 BN1 BN0
+ HALF HALFN EN LD1 LD2

* ------------------------------------------------------------------------------
* Gate line
* ------------------------------------------------------------------------------
* gate line to VDDA when off
XMPEN  IBIAS   EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Diode of 60 units takes the 10 uA sink, for a reach of 22.8 mV each side of zero net trim at ss_cold,
* where the pair's gm/Id makes it least. It is drawn from the unit itself,
* because narrow-width effects make the ratio of unlike devices unreliable.
* Their shared mismatch draw only scales the span.
XMD    IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=60 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Unit sources
* ------------------------------------------------------------------------------
* W 0.42, L 6: about 3% unit matching, which keeps the gate line near 2 pF
* bit 5, 32 units
XU5_0  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_1  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_2  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_3  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_4  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_5  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_6  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_7  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_8  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_9  U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_10 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_11 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_12 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_13 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_14 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_15 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_16 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_17 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_18 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_19 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_20 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_21 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_22 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_23 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_24 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_25 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_26 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_27 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_28 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_29 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_30 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5_31 U5   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4, 16 units
XU4_0  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_1  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_2  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_3  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_4  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_5  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_6  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_7  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_8  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_9  U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_10 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_11 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_12 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_13 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_14 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_15 U4   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3, 8 units
XU3_0  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_1  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_2  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_3  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_4  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_5  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_6  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_7  U3   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2, 4 units
XU2_0  U2   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_1  U2   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_2  U2   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_3  U2   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, 2 units
XU1_0  U1   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1_1  U1   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0, 1 unit
XU0_0  U0   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half cell, one unit: half an LSB of trial
XUH    UH   IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pedestal
* ------------------------------------------------------------------------------
* Eight units always on LD2 move the zero-trim code from 31.5 to 35.5, four codes off the MSB transition.
XUP_0  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_1  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_2  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_3  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_4  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_5  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_6  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP_7  LD2  IBIAS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
* A set bit sends its units to LD1, which lowers the op-amp output.
* Switch width follows bit weight (0.42 um fingers), so every unit drain sits at one voltage.
XS5A   LD1  BN5  U5   VDDA sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=1.943 as=1.943 pd=23.11 ps=23.11
XS5B   LD2  B5   U5   VDDA sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=1.943 as=1.943 pd=23.11 ps=23.11
XS4A   LD1  BN4  U4   VDDA sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.002 as=1.002 pd=11.91 ps=11.91
XS4B   LD2  B4   U4   VDDA sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.002 as=1.002 pd=11.91 ps=11.91
XS3A   LD1  BN3  U3   VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.531 as=0.531 pd=6.31 ps=6.31
XS3B   LD2  B3   U3   VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.531 as=0.531 pd=6.31 ps=6.31
XS2A   LD1  BN2  U2   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.296 as=0.296 pd=3.51 ps=3.51
XS2B   LD2  B2   U2   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.296 as=0.296 pd=3.51 ps=3.51
XS1A   LD1  BN1  U1   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=2.11 ps=2.11
XS1B   LD2  B1   U1   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.178 as=0.178 pd=2.11 ps=2.11
XS0A   LD1  BN0  U0   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.120 as=0.120 pd=1.41 ps=1.41
XS0B   LD2  B0   U0   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.120 as=0.120 pd=1.41 ps=1.41

* The half cell adds to LD2 in the search and is dumped to VSSA in TRACK.
XSHA   LD2  HALFN UH  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.120 as=0.120 pd=1.41 ps=1.41
XSHB   VSSA HALF  UH  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.120 as=0.120 pd=1.41 ps=1.41

.ends ossad_trimdac
