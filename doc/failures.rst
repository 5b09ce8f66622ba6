=====================================
OSSAD design failures
=====================================

Each failure below was met while the first cut was built. The run that
showed it is named, and the fix is in the source.

1. Op-amp bias diode off its pin
================================

The first op-amp netlist drew its 10 uA diode on an internal net, so the
reference's sink pulled nothing from it and the op-amp stayed off (VOUT at
0 V in a tt operating point). The diode now sits on the IBIAS port, and the
trim DAC's diode likewise.

2. Standard PMOS threshold near 1 V
===================================

A device sweep at tt, ss_cold and ff_hot showed pfet_01v8 needing a source-gate
voltage of about 1.2 V for 10 uA at W/L 5 and ss_cold, which left the
reference's sinks under 0.2 V of headroom. Every bias diode and mirror PMOS
is now W/L 20.

3. Trim span three times too large
==================================

The DAC's diode was drawn 7 um wide and its units 0.7 um wide. Narrow-width
effects made a unit carry about 2.5 times its nominal share, so codes 0 and
63 gave +-61 mV at ss_cold. The diode is now built from the unit itself
(m = 68, W 0.42 um, L 6 um), and ``signoff sim signoff/ossad.toml span``
gives +22.6 and -24.0 mV at ss_cold.

4. Low DC gain with short devices
=================================

With a 0.5 um input pair and 1 um loads the loop bench gave 54 to 61 dB at
tt, because the pair's output conductance dominated the first stage. The pair
is now 300/1.5 um and the load 120/1.5 um.

5. CS stage near triode at VOUT = 0.2 V, ff_hot
===============================================

As the plan review predicted (R2), the CS stage at W/L 140 had a saturation
voltage of 0.13 V at the ff_hot current and lost about 8 dB at VOUT = 0.2 V.
A lower-threshold load did not help. The stage is now W/L 400 at 80 uA
(ff_hot 120 uA), which holds the loop gain at 66.4 dB there.

6. Phase margin lost to the load mirror
=======================================

A 160/2 um load put 3.6 pF on the mirror node and a pole near 20 MHz, and
the phase margin fell to 44 degrees at ff_hot. The load went back to
120/1.5 um, Cc rose to 4 pF and Rz to 2.9 kohm, and the margin is now 58 to
72 degrees over the corners.

7. Standard-threshold load puts the pair in triode
==================================================

Standard-threshold NMOS for the load and CS stage raised the gain at 0.4 V
to 74 dB, but lifted the first-stage output by 0.11 V. At 0.2 V in and
ff_hot the pair's Vsd fell to 0.20 V against a saturation voltage of
0.10 V, and the gain dropped to 61 dB (R1). The load and CS stage stay lvt.

8. Two clock edges a cycle in co-simulation
===========================================

The first whole-circuit run had a WAKE of 8 cycles and searches of 2 cycles
a bit. The clock's adc_bridge had an unknown band (0.7 to 1.1 V), and each
0 to X and X to 1 step is a rising edge in Icarus. The bridge now has one
threshold at 0.9 V.

9. Latch kickback and SR loading
================================

With the preamp's n-well on its tail, StrongARM kickback reached INP at about
8 mV and gave a 1.1 mV latch offset at tt; the well is now at VDDA. An SR
latch wired straight onto the StrongARM's outputs loaded them unequally and
flipped decisions 0.2 mV from threshold at ff_hot, so inverters now buffer
them. Short PMOS (0.15 um) leaked 140 nA at ff_hot in power-down, so every
standard PMOS in the latch is now at least 0.3 um long.

10. Reference stuck near 0.2 uA at ss_cold
==========================================

The first whole ``signoff run`` failed wake, function, residual_offset and
bias_startup at ss_cold only. The start-up transistor returned PB to NA, and
at ss_cold an NMOS Vgs plus a PMOS |Vt| exceeds 1.62 V, so that path clamped
the core at about 0.2 uA for microseconds. The start-up now pulls PB to VSSA,
and it turns off when the core current passes the weak pull-up's 1.6 to
4.4 uA. The startup bench gives 0.22 us at ss_cold.

11. Numerical ringing in measured sink currents
===============================================

With trapezoidal integration the sink currents, read through zero-volt
sources, alternated by +-3% from one time point to the next at ss_cold, and
the start-up figure read the last sample of that ringing. The startup bench
now uses Gear integration.
