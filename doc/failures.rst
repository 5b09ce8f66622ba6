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
at ss_cold an NMOS Vgs plus a PMOS threshold magnitude exceeds 1.62 V, so that path clamped
the core at about 0.2 uA for microseconds. The start-up now pulls PB to VSSA,
and it turns off when the core current passes the weak pull-up's 1.6 to
4.4 uA. The startup bench gives 0.22 us at ss_cold.

11. Numerical ringing in measured sink currents
===============================================

With trapezoidal integration the sink currents, read through zero-volt
sources, alternated by +-3% from one time point to the next at ss_cold, and
the start-up figure read the last sample of that ringing. The startup bench
now uses Gear integration.

12. Loop gain under its row at a crossing
=========================================

The first run of the loop bench at the crossings gave 65.5 dB at ff, 85 C,
1.62 V and VIN = 0.2 V, under the 66 dB row. At the lower supply the pair's
n-well (at VDDA) gives less body effect, so the pair's Vsd at 0.2 V falls to
about 0.3 V and its output conductance rises. The headroom bench showed the
pair and the load at about 6.5 uS each and the CS stage at 33 uS, while the
output source gave only 2.4 uS. The pair is now 300/3 um, the load and CS
stage use 2.5 um rings, the CS stage keeps 1,588 um2 of gate, and the loop
gain there is 69.5 dB (doc/crossings_schematic.txt).

13. Output source was not the lever at VOUT = 0.2 V
===================================================

The plan took the output source as the cheap source of gain. At ff_hot and
VOUT = 0.2 V its output conductance is 2.4 uS against the CS stage's 35 uS,
because the CS stage runs at VDS = 0.2 V. A sweep of the CS stage at
1,600 um2 of gate gave 36.2 to 37.7 dB of intrinsic gain from L = 1.5 to
3 um, so the extra gain was taken in the first stage instead.

14. Enclosed gates against the kit's poly rules
===============================================

The first ring drawn failed Magic's rule poly.11 ("No bends in transistors")
at its four inner corners. SKY130 permits only 90 degree poly (x.2) and no
turn of poly on diffusion (poly.11), so every closed gate breaks the rule,
whatever its shape. KLayout's deck does not check poly.11. The rings are kept,
because the enclosed gate is the design's total-dose technique, and the
failure is listed in signoff/pending.

15. Notched source under the gate tab
=====================================

The prototype ring reached its gate through a notch in the source diffusion.
Magic flagged poly.8 (overhang at the notch) and the notch left field-oxide
edges at the channel. The tab now crosses the source diffusion, which makes a
short source-to-source strip and adds 4 to 8% to Magic's W.

16. Latch offset understated by ten samples
===========================================

The latch bench over 30 mismatch samples gives a sigma of 1.6 mV at tt,
against 1.06 mV from 10 samples. Three sigma is 4.8 mV, over the 4.5 mV of the
residual budget, which the pre-gain of 21 or more divides to 0.23 mV.

17. Offset before trim moved onto the MSB transition
====================================================

The resize of finding 12 left the op-amp's own offset under 0.2 mV at every
corner (span bench, os_mid_mv), so the typical part would trim at code 31/32,
the DAC's worst step. Eight fixed units now add to LD2 at every code, which
moves the zero-trim code to 35.5.

18. Unsettled last RESET at ff_hot
==================================

With the core extracted, the wake bench at ff_hot ended the last bit's
RESET with VOUT 3.0 mV from VCAL, while that bit's trial offset can reach
only about 1.7 mV; the loop was still ringing from the previous INTEGRATE.
The last three bits now get a RESET of two cycles, which gives 0.99 mV there
and lengthens the wake-up by 0.3 us.

19. Two-pole model settled twice as fast as the transistors
===========================================================

The first model had a dominant pole and one real second pole placed to give
the loop bench's phase margin (75 degrees at tt), and a slew rate taken from
the peak slope of the slew bench. Its 0.4 V step settled in 85 ns at tt
against 170 ns on the extracted core (model bench, 50% apart). Two causes
were found in the loop gain and the step. The peak slope was the Miller
feedthrough of the input edge (11.7 V/us), not the slew (7.2 V/us between 20%
and 60% of the swing). And the loop's phase falls from -106 to -151 degrees
between 10 and 18 MHz with the gain margin only 6.7 dB, so the transistors
ring at about 21 MHz after slewing, which a real second pole with that phase
margin cannot do.

A second attempt modelled the op-amp as its circuit (tanh-limited pair
current into the first-stage node, Miller capacitor with nulling resistor,
transconductance second stage) and fitted the element values to the loop
gain. The fit stayed poor (RMS log error 0.16 to 0.5) and pushed elements to
their bounds, and settling agreed within 10 to 24% only.

The model now has a non-dominant pole pair (f2, q2) fitted with the
gain-bandwidth to the loop gain from 100 kHz to twice the unity-gain
frequency (RMS log error about 0.06), and slew rates that reproduce the
transistors' 20 to 60% slope on the model's own slew run. Settling agrees
within 10.4% at tt, 20.1% at ss_cold and 5.6% at ff_hot (scratch model bench
runs of 2026-12-23). The 20.1% at ss_cold comes from a slow tail of about
0.6 mV that the transistors show between 150 and 240 ns after slewing ends,
and that no linear part of the model carries.

20. Search stopped in the supply bench after a change of the logic
==================================================================

Clearing TRIM with the rest of the state changed the synthesised netlist, and
the supply bench (logic as kit-cell transistors) then stayed in INTEGRATE
after the first bits and READY never came (``signoff run
signoff/ossad.toml`` of 2026-12-23, active_current not measured). The same
netlist passed every scenario of the directed testbench at gate level in
Icarus. Run alone as transistors for 5.6 us, it reached TRACK with an ideal
clock but not with the kit inverter at CLK, whether or not a clock buffer
stood before the flops, and it reached TRACK with the inverter once reltol
was 1e-4. The supply bench ran at ngspice's default reltol of 1e-3; it now
sets 1e-4, and its time limit was 30 minutes (failure 30 shortens it). Synthesis also puts a kit clock
buffer (clkbuf_4) before the flops, where the flow builds its clock tree, and
the netlist writer now fails on any net that no cell drives, which a first
try at that buffer left behind.

21. Phase margin overstated by a single voltage injection
=========================================================

The loop bench broke the loop between OUT and S3 and took the loop gain as
-V(OUT)/V(FBIN) with one voltage source in the break. That ratio is the loop
gain only where the impedance into S3 is far above the op-amp's output
impedance. Behind S3 sat the 300/3 um pair's gate, and near 10 MHz the two
impedances were comparable, so the bench printed 66.9 degrees at ff_hot and
VIN = 0.6 V where the loop had 49.1 (extracted core). The same loop gave
2.9 dB of closed-loop peaking and a ringing step. The bench now injects a
voltage and then a current at the break and combines them by Middlebrook's
formula, T = (Tv Ti - 1)/(Tv + Ti + 2). tests/test_meas_loop.py runs the
bench's own sources and control block on a loop of known gain with
impedance on both sides of the break, and shows that a doubled current, a
reversed voltage source or a lost sign in the bench is caught.

22. Miller capacitor counted twice by the extraction
====================================================

The extracted op-amp held 213 fF from OUT to CCT beside the 5 pF MIM device.
A lone MIM drawn with the same function (scripts/mim_lone.py) gave the same
figure, 84 aF/um2 over the met4 plate. The kit's Magic tech file puts the
capm plane after metal4 in its plane order, so its met4-over-met3 overlap
rule is applied through the MIM, whose device already carries that
capacitance. The project now extracts the op-amp itself (make extract,
scripts/extract_opamp.py) with a copy of the tech file in which capm lies
between metal3 and metal4, and signoff simulates that netlist. OUT to CCT is
now 2.8 fF. On the landed core this took the phase margin at tt from 61.3 to
58.9 degrees.

23. Loop gain floor above crossover
===================================

With Rz at about 2.9 kohm, Cc is a short above the zero and half the pair's
signal current reaches OUT through Rz, so the loop gain stopped falling near
gm1 Rz / 2, about -5 dB. The gain margin was 5.3 dB at ff_hot, the phase
crossed -180 degrees at 1.6 to 2.4 times the unity-gain frequency, and the
step rang at about 20 MHz, which was the slow tail behind failure 19 and most
of the output noise. LD1 also carried 1,588 um2 of CS gate, more than Cc.
Rz is now 1.5 kohm (l = 4 um), the CS stage and load were resized (failure
24), and the gain margin is over 10 dB at every corner and crossing.
With the tail gone, the model's pole pair carries the step, and the model
agrees within 8.9% at every corner (model bench of ``make yield``).

24. Gain lost at VOUT = 0.2 V as rings came off the CS stage
============================================================

Taking the CS stage from 30 to 15 or 20 rings at the same current raised
LD1's second pole, but the stage then runs at a higher current density, its
saturation voltage rises, and at VOUT = 0.2 V its output conductance cut
the DC gain at ff, 85 C, 1.62 V to 66.2 and 68.2 dB (loop bench on the
schematic). A 2 um ring length for the CS stage and load cost 2.7 dB at
every input level. The CS stage is now 32 rings at 120 uA, the least that
keeps 69 dB there, and the second pole was raised instead by the smaller
pair on OUT and the output current (trade table in the design review).

25. Trim span at its limit with a 60 uA tail
============================================

A tail of six units settled the step in 158 ns at ss_cold but raised the
pair's gm at ss_cold, and the span bench gave 20.05 mV there against the
20 mV row (schematic). The tail is five units, which gives 23.0 mV and
settles in 164 ns at ss_cold on the schematic. Both span figures were taken
about code 32 with the half cell, 4 LSB below zero net trim, so they overstate
the reach toward code 63 by 4 LSB (failure 28).

26. Logic bench expecting the old schedule
==========================================

With WAKE at 11 cycles and every RESET at one cycle, the sign-off run's
logic bench failed 201 checks, all of them TRK rising at edge 37 and READY at
edge 40 against 41 and 44. The directed testbench and ossad_meas.logic had
been moved to the new schedule, but the co-simulation monitor
(benches/logic/logic_monitor.sv) holds its own copy of the two edges. Its
defaults are now 37 and 40, and ``signoff sim signoff/ossad.toml logic``
passes.

27. Miller fault's layout stopped on an assertion
=================================================

The planted Miller fault draws Cc 37.76 um square. Its ``make layout`` stopped
on the assertion that OUT's drop from the output-source bus lands on the MIM's
bottom plate, because the drop was placed at the bus's east end, which lies
beyond the smaller plate. The drop is now placed at the nearer of the bus's
and the plate's east ends, which leaves the drawn op-amp unchanged, and the
fault's build runs and is caught by phase_margin.

28. Trim reach measured about the wrong code
============================================

The DAC's eight pedestal units on LD2 put zero net trim at code 35.5 (or 36
with the half cell), but the span bench took its reference at code 32 with
the half cell, 8 units below it. It printed 23.0 mV at ss_cold where the reach
toward code 63 about zero net trim was 20.1 mV, and a part whose op-amp offset
is near +20 mV could not be trimmed (design review, R30). The span bench now
takes its reference at code 36 with the half cell and prints the reach each
side of it, which agrees within 2 uV with the mean of codes 35 and 36 at
ss_cold. The DAC's diode went from 68 to 60 units, which raises the unit
current by 13% and gives 22.8 mV at ss_cold, 22.5 mV at the worst crossing and
21.8 mV or more over 10 mismatch samples (design review, section 12). The
offset before trim, which carried the same 4 LSB, is now taken to zero net
trim.

29. Headroom bench scaled by an earlier op-amp's unit counts
============================================================

The headroom bench multiplied one unit's current, gm and gds by 5 for the CS
stage and 10 for the output source, the counts of the op-amp before the loop
resize, which has 4 and 12. It printed 157.4 uA of output current at tt and
0.2 V against the 125.9 uA that the netlist carries, with the CS stage's gm
and gds 25% high and the source's gds 17% low (design review, R31). The bench
now sums each stage over its named instances, tests/test_headroom_units.py
holds those lists to the parallel units of the netlist, and the bench prints
the tail and output node balances, which stay under 0.1 nA.

30. Supply bench over its time limit
====================================

In a clean-clone CI run on a loaded 8-core machine the supply bench ran out
its 30 minutes, so active_current had no figure and signoff/ossad.toml ended
SIGNOFF FAIL with every other row met. The bench now starts EN 30 ns before
the first clock edge, ends six whole cycles into tracking (4.36 us against
5.6 us), and runs with KLU, device bypass and steps of up to 10 ns between
clock edges. Each window is averaged over whole clock cycles read from CLK.
At tt it took 246 s of CPU against 639 s and gave 248.85 uA against the long
run's 248.86 uA on the same design (``signoff sim signoff/ossad.toml supply
--corner tt``). Its limit is now 15 minutes.

31. Model settling blind to a halved Miller capacitor
=====================================================

A row on the model's settling time (300 ns) was tried for the planted Miller
fault, but with Cc halved the model fitted to the extracted core still settles
in 219, 230 and 224 ns at tt, ss_cold and ff_hot, because the doubled
gain-bandwidth offsets the ringing (model bench on a patched copy). The fitted
loop's phase margin falls from 65 to 71 degrees to 32 to 41 degrees, so the
row model_phase_margin holds that figure to 55 degrees instead, and the fault
names it.


32. Reference noise through the op-amp's output source
======================================================

The per-device summary of the noise bench put 64 to 72% of the output noise
power in the reference (XMN1 alone 22 to 26%, then XMP1, XMP2 and the two
IOPA sinks, 7 to 11% each, and RS 4 to 5%), against 3% for each of the
largest op-amp devices (design review, R35). The op-amp copies IOPA twelve
times into OUT, and the loop cannot suppress that current's noise near
crossover. The op-amp's sink now has a branch of its own: a copy of the core
current into a degenerated NMOS diode, whose 57 kohm with a 1.15 pF MIM
filters everything upstream above 2.3 MHz, and a sink degenerated by 0.25 V.
The reference's share fell to 8 to 10% and the output noise from 219 to 312
uV to 125 to 193 uV rms (section 7 of the design review).

33. Filtered reference branch slower than WAKE allows
=====================================================

The first cut of the filtered branch put a 50 kohm resistor and a 2 pF MIM
after the degenerated diode. The start-up of IOPA took 1.05 us at tt and
1.37 us at ss_cold (startup bench, schematic reference), past the 1 us limit
and the 0.95 us that WAKE assumes, because the diode's own 57 kohm adds to
the resistor, so the pole sat near 0.7 MHz and not the 1.6 MHz intended. The
resistor was dropped and the diode's resistance alone sets the pole with
1.15 pF: 0.43, 0.59 and 0.32 us at tt, ss_cold and ff_hot on the extracted
cell, with the noise figures above.

34. Switch on-resistance read low from a summed-W schematic
===========================================================

S1 and S3 were first written as one device of 5.16 um, the sum of three
rings. The extracted cell, which holds three devices of 1.72 um, gave 848 ohm
at ss_cold and VIN = 0.6 V against the schematic's 671 ohm, because the
model's narrow-width terms act on each ring. A 10 pF RC transient through the
extracted switch agreed with the 848 ohm within 0.4%. With Magic's W 18%
above the ring's field solution, three rings would sit near the 1 kohm limit
on silicon. S1 and S3 now have four rings each, written ring by ring, which
give 636 ohm there on the extracted cell.

35. Total-dose bench probe lost on the extracted reference
==========================================================

The tid bench read the start-up branch as XMS3's drain current through an
@m device path, which exists only in the schematic, because signoff renumbers
the devices of an extracted cell. The bench now reads XMS3's gate, the
labelled node SU, which sits near 40 mV at tt with every NMOS threshold
lowered by 60 mV, so the branch stays off.

36. Reference resistor split in two strips
==========================================

RS was first drawn as two 16 um strips in series. The second head added about
300 ohm to its 10.5 kohm and left every sink 3.6% low on the extracted cell
(10.21, 7.01 and 14.31 uA into the op-amp at tt, ss_cold and ff_hot). RS is
drawn as one 32 um strip between dummies, as in the schematic, and the sinks
are within 0.5% of the schematic's.

37. Comparator gain raised, decisions slowed at ss_cold
=======================================================

With every NMOS of the StrongARM at the least ring, the comparator's offset at
ff_hot, where the preamp gain falls to 3.9, was set mostly by the StrongARM's
cross-coupled NMOS (1.5 mV rms of the input offset with the old 1/0.15
devices, 1.0 mV with least rings). Raising the preamp loads to 92 kohm gave a
gain of 5.8 there, but lifted DA and DB to 0.48 V at ss_cold, where the
StrongARM's PMOS input pair then took 23 to 40 ns to decide, against the 50 ns
from strobe to register. The loads went back to 61 kohm, and the
cross-coupled NMOS took the a 0.28, L 0.35 ring (W 2.585), whose gate is 3.5
times the least ring's: 0.7 mV rms at ff_hot (latch bench, schematic).

38. Comparator schematic kept its wire estimates
================================================

The first LVS of the drawn comparator failed before comparing a device: its
schematic still held seven ideal capacitors (cw_inp to cw_q, 5 to 10 fF)
that had stood for the wiring, and an ideal element cannot be drawn. The
extraction now gives the wiring, so the schematic drops them, as the
reference's had dropped its two; LVS then matched on all five cells.

39. Near-supply pair sized past gm/Id 21 at ss_cold
===================================================

The folded op-amp's input pair was first two rings a side of a 1.5, L 1.5
(W/L 16.9 a side). Its gm/Id at ss_cold came to 21.5, above the 21 that the
plan allows for the shared DAC's reach (fault V3 of the design review). Two
rings a side of a new size, a 1, L 2.5 (W/L 11.5, added to the ring table),
give 19.9 and a trim reach of 23.9 mV at ss_cold (span bench, schematic).
The figures of this note and of notes 40 to 43 come from the op-amp's own
decks in the first try at the variant, whose run folders were lost with the
machine; the figures of the finished blocks are in the README's section 6.

40. Standard-threshold PMOS cascodes left no room for their bias
================================================================

With standard-threshold PMOS cascodes on the folding nodes, the lvt diode
that sets their gate put VBP near 0.21 V at ss_cold, at the edge of its NMOS
sink. The cascodes are lvt, and the lvt diode's Vsg now exceeds theirs by
0.30 V (ss_cold) to 0.56 V (ff_hot), which is the folding sources' Vsd.

41. NMOS cascode bias resistor too short
========================================

RBN of 120 squares' length (l = 120) set LD1 and LD2 so low that the cascode
mirror kept only 73 mV over its Vdsat at one corner. RBN is l = 150, which
sets LD1 and LD2 from 0.23 V (ss_cold) to 0.41 V (ff_hot), about 0.1 V over
the mirror's Vdsat at every corner.

42. Indirect compensation's gain margin
=======================================

The compensation capacitor was first taken into LD1, the cascode's source
(indirect compensation), which has no right-half-plane zero. Above
crossover the loop gain levelled out near -5 dB, at gm1 over the cascode's
gm, and the gain margin at tt was 10.45 dB. A Miller capacitor with Rz of
three squares puts the floor near gm1 Rz, about 20 dB under unity: 20 to
22.6 dB of gain margin and 72.8 to 77.1 degrees of phase margin over the
three corners.

43. Folding sources at 1.25 times the tail
==========================================

The plan's fix for fault V4 put each folding source at 1.25 times the tail
(50 uA over 40 uA). The rising 0.4 V step charges the tail node through the
INP side, so that side briefly carries more than the tail, and the
output-side PMOS cascode cut off for about 14 ns at ss_cold. At 1.5 times
the tail (60 uA) the least cascode current through the step is 2.3 uA at
ss_cold and the folding nodes recover in 66 ns (fold bench). The op-amp
takes about 259 uA at tt instead of the plan's 240 uA.

44. Start-up branch left on at ff, -40 C, 1.98 V with high passives
===================================================================

XMS1, a PMOS of 0.42/4 with its gate at VSSA, sources about 5 uA into SU at
1.98 V, while XMS2, then a single copy of the core branch, sank only the
core's 3.5 to 4 uA where the core runs lowest (high R, cold). SU stayed
near 0.5 V, XMS3 stayed on, and SU, PB, the PMOS mirror and the core closed
a loop of high gain and no compensation, which oscillated near 21 MHz. The
sign-off corners and the seven crossings of the time never paired fast PMOS at 1.98 V
with high R, so every bench passed. At that point, as the corner
ff_cold_rchigh (signoff sim, 2026-12-25), the reference alone (bias bench)
left SU at 560 mV with 20% peak-to-peak on IDAC and never entered its 5%
band in 6 us, and the whole circuit's wake row read 5.46 us.

Two more rings of the core's size in parallel with XMS2 (XMS2A-C) take the
two ends of the reference array's top row, where dummies stood, so the
array and its neighbours keep their shape. At the same corner the reference
now starts in 0.52 us with SU at 22.5 mV (17.7 to 27.2 mV over 10 mismatch
samples), and the wake row reads 3.93 us. A sweep of the reference's
schematic alone with the circuit of the bias bench, over tt, ss, ff, sf and
fs, res and cap low, typical and high, -40, 27 and 85 C and 1.62, 1.8 and
1.98 V, was run once in a scratch folder and not committed: SU was above
150 mV at 10 of the 135 points before the fix and at most 22.6 mV after it,
and the start-up at ss_cold went from 0.449 to 0.443 us. Broken at XMS3's
gate at its own operating point in the same folder, the start-up loop's gain
is -140 dB at 1 kHz and at most -66 dB up to 1 GHz. The corner stays in
signoff/ossad.toml and signoff/ossad_core.toml, with the row
bias_startup_off on SU, and the start-up benches run 7 us, at least 6 us
past the EN edge or the supply ramp, and take the final value as the mean of the last microsecond, so a ripple
that never dies fails bias_startup.
