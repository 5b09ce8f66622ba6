==========================
OSSAD design review record
==========================

1. Findings and their coverage
==============================

The plan was reviewed before design work. Each finding below states the
failing case, its severity, the fix taken into the design and the test or run
that covers it. Each figure names the command that made it and says whether it is on the
schematic or the extracted core (op-amp and trim DAC drawn, the other blocks
as schematics). Runs not done yet are marked "not run".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ff_hot and 0.2 V in, the lvt pair's Vsd goes negative with its
       n-well at its source, so gain, offset and function fail at 0.2 V.
     - high
     - Pair n-well at VDDA. Load and CS stage kept lvt, because a
       standard-threshold load lifts the first-stage output 0.11 V.
     - ``make review`` (headroom bench, schematic): pair Vsd at 0.2 V is
       380 mV at ff_hot against a saturation voltage of 130 mV, and the
       tail's Vsd at 0.6 V is 256 mV at ss_cold against 89 mV (section 6).
       At ff, 85 C, 1.62 V the headroom bench gives 327 mV (schematic).
   * - R2
     - The CS stage sized at tt is in triode at VOUT = 0.2 V with the ff_hot
       current, and the second stage's gain is lost.
     - high
     - CS stage of 30 rings (W/L 254) at 100 uA, 88 mV saturation voltage
       at ff_hot.
     - Loop bench gain_db at vin 0.2, ff_hot: 70.6 dB on the extracted core
       (``signoff run signoff/ossad.toml``). The headroom bench prints the
       CS saturation voltage at each corner.
   * - R3
     - A half cell added with the code makes the search return
       floor(x - 1/2), up to 1.45 LSB of error.
     - high
     - The half cell adds one unit to LD2 during the search (half an LSB
       against every trial) and is dumped to VSSA in TRACK.
     - ``tests/test_logic.py::test_search_rounds_to_nearest_code``
       (x = n + 0.45 and n + 0.55, both signs, end codes), and the logic
       bench against the model (logic_bench row: 25 offsets from -8 to 70
       LSB, n + 0.45 and n + 0.55 for several n). Residual offset rows in
       ``signoff run``.
   * - R4
     - The span follows 1/(gm/Id) of the pair and moves 1.6 times over
       the corners.
     - medium
     - Span set at ss_cold (diode of 68 units), quantisation budgeted at the
       ff_hot LSB, three-cycle INTEGRATE.
     - trim_span row of ``signoff run signoff/ossad_core.toml`` (extracted
       DAC): 24.4 mV at ss_cold, 30.4 mV at tt and 36.3 mV at ff_hot (LSB
       0.78, 0.97 and 1.16 mV).
   * - R5
     - The active current row left out VDDD, the search and the logic.
     - medium
     - supply bench: VDDA plus VDDD, worse of search and TRACK, logic as
       synthesised kit cells.
     - supply bench (active_current row).
   * - R6
     - The strobe shared the clock edge on which S4 opens and S3 closes.
     - medium
     - STROBE rises on the falling edge 2.5 cycles into INTEGRATE and falls
       on the next falling edge.
     - ``tests/test_logic.py::test_strobe_and_switch_edges``, and the
       logic bench's monitor, which fails any STROBE edge within 40 ns of an
       edge of BIAS_EN, TRK, CAL, FB, ZERO, HALF or B (logic_bench row).
   * - R7
     - StrongARM kickback lands on VOUT and not on VCAL.
     - medium
     - PMOS preamp (gain 4 to 6) ahead of the StrongARM, preamp n-well at
       VDDA.
     - ``signoff sim signoff/ossad.toml latch --corner C``: kick_mv on INP
       (VOUT through 700 ohm and 2 pF) is 0.22 mV at tt, 0.07 mV at
       ss_cold and 0.40 mV at ff_hot, before the op-amp's own recovery.
   * - R8
     - EN fall as the only reset leaves arbitrary state after power-up and
       half-reset logic after a runt EN pulse.
     - medium
     - Synchroniser cleared at once by EN = 0, other state cleared
       synchronously. TRIM is a separate register, cleared with the rest
       and gated off while the synchronised EN is 0, so no output is
       unknown after EN = 0 and two CLK edges.
     - ``tests/test_logic.py``: test_powerup_outputs_are_zero_without_clock,
       test_en_falling_in_every_phase, test_runt_en_pulses. The logic
       bench against the model (EN falling after every edge of a wake-up,
       24 runt pulses and drops at random phases with a fixed seed, CLK
       stopping as EN falls, each followed by a full wake-up; logic_bench
       row) and its Icarus reset test (logic_reset row).
   * - R9
     - WAKE left no time for the DAC gate line or for VOUT to reach VCAL.
     - medium
     - WAKE of 12 cycles; the start-up row covers the DAC gate line.
     - startup bench (bias_startup row): the gate line is within 5% in
       0.17 us at tt, 0.22 us at ss_cold and 0.13 us at ff_hot.
   * - R10
     - The loop was to be broken at INN, leaving S3 and the pair's gate
       capacitance outside the measured loop.
     - medium
     - Loop broken between OUT and S3 by a series injection source in
       ossad_top's loop-break port FBIN (R16).
     - loop bench (phase_margin row, extracted core): 66.9 to 79.0 degrees.
   * - R11
     - Suspected: pretrim sigma near 5.5 mV, a start-up branch left on with
       thresholds lowered, a whole-circuit run over 2 CPU-minutes.
     - open
     - First stage sized for small offset. Start-up current printed in the
       tid run. Run time recorded.
     - offset bench pretrim_mv (sigma 1.0 mV at tt over 10 samples). The tid
       bench prints startup_na (under 1 pA at tt). A whole-circuit run
       takes 44 s of CPU at tt (README, section 5).
   * - C1
     - READY raised on the TRACK edge lets a controller sample VOUT still
       near VCAL, and a wake time measured to READY hides slow settling.
     - medium
     - READY rises three cycles after TRACK begins. wake_us ends at the
       later of READY and the sampling capacitor's last exit from
       +-0.4 mV, with VIN at 0.6 V from before EN rises.
     - ``tests/test_logic.py::test_ready_three_cycles_after_track``, wake
       bench (wake row).
   * - C2
     - With CLK stopped as EN falls, READY and the switches keep their
       TRACK state through power-down, and at power-up without CLK they
       are random.
     - medium
     - READY, BIAS_EN, the four switch controls, HALF, STROBE and B are
       ANDed with the synchronised EN (and with EN itself) after their
       registers. The latch is enabled by CAL, so it is gated too.
     - ``tests/test_logic.py``: test_outputs_fall_when_clock_stops_with_en,
       test_powerup_outputs_are_zero_without_clock.
   * - R12
     - The DC loop gain had 0.4 dB of margin (66.39 dB at ff_hot, 0.2 V)
       and the crossings were never run. The first crossing run gave
       65.5 dB at ff, 85 C, 1.62 V and 0.2 V, under the row.
     - high
     - The headroom bench prints every output conductance. At ff_hot and
       0.2 V the pair and the load gave 6.9 uS each and the CS stage 35 uS,
       against 2.4 uS for the output source, so gain was taken in the first
       stage: pair 300/3 um, load and CS stage on 2.5 um rings, output
       source 100 uA (failures 12 and 13).
     - Loop bench at every corner and crossing (sections 3 and 4). The
       target of 69 dB is met on the schematic everywhere, the lowest being
       69.5 dB at ff, 85 C, 1.62 V and 0.2 V; the worst of 10
       mismatch samples there gives 69.0 dB on the schematic and 69.1 dB
       on the extracted core (section
       3).
   * - R13
     - The phase margin was 58.7 degrees at ff_hot, from an Rz zero that
       LD1's capacitance places.
     - high
     - Cc 5 pF (was 4) and the output source at 100 uA (was 80), which
       raises the CS stage's gm; 16 uA more at tt.
     - Loop bench at every corner and crossing: 64.7 degrees or more on the
       schematic, 66.9 or more on the extracted core at the three corners
       (section 5). Settling before and after extraction in section 5.
   * - R14
     - The CS stage's 1,600 um2 of gate loads LD1; a longer CS stage at the
       same W/L would halve the margin.
     - medium
     - 30 rings of a = 2.5 um, L = 2.5 um: Magic's W x L is 1,588 um2, the
       drawn poly over diffusion 1,500 um2. The extra gain came from the
       first stage.
     - ossad_opamp.area_um2 = 16,720 um2 (``signoff run
       signoff/ossad_core.toml``); phase margin after extraction in
       section 5.
   * - R15
     - An enclosed gate's W and L are Magic's, not a rectangle's, and LVS
       compares them within 1%.
     - high
     - One ring of each candidate size drawn and extracted (``make
       rings``, section 2); the schematic carries Magic's W and L with the
       ring's drawn a and L beside each device.
     - lvs of ``signoff run signoff/ossad_core.toml``: both cells match.
   * - R16
     - loop, span and headroom copied ossad_top's wiring.
     - medium
     - ossad_top has a loop-break port FBIN between VOUT and S3; every deck
       ties it to VOUT except the loop bench, and loop, span and headroom
       instantiate ossad_top.
     - benches/loop.sp, benches/span.sp, benches/headroom.sp.
   * - R17
     - The latch's offset was taken over 10 samples.
     - low
     - Latch bench over 30 samples at every corner in ``make review``.
     - Sigma 1.60 mV at tt, 1.27 mV at ss_cold and 2.33 mV at ff_hot
       (``signoff sim signoff/ossad.toml latch --corner C --samples 30``).
       Three sigma at ff_hot is 7.0 mV, over the 4.5 mV budget (C3).
   * - R18
     - The offset before trim is systematic; centring it puts half of all
       parts on the DAC's MSB transition.
     - low
     - The resize of R12 left the op-amp's own offset under 0.2 mV at every
       corner. Eight fixed units on LD2 (the pedestal of ossad_trimdac) now
       move the zero-trim code to 35.5, four codes off code 31/32.
     - span bench os_mid_mv (extracted DAC): +3.8 mV at tt, +3.1 mV at
       ss_cold, +4.5 mV at ff_hot, of which under 0.2 mV is the op-amp's
       own. pretrim_offset row over 10 samples a corner: 1.2 to 6.7 mV, so
       no sample sits at code 31/32.
   * - R19
     - Magic's W for a square ring is near 4(a + L), which a conformal
       model puts 25 to 30% above the device's real W.
     - medium
     - Drain inside, a = L, and the same ring for the load and the CS stage,
       so their errors track. The published model (Giraldo, Paccagnella and
       Minzoni, "Aspect-ratio calculation in n-channel MOSFETs with a
       gate-enclosed layout") could not be read here, so its equation is
       not used; the ring table compares Magic's W with a numerical
       solution of the same channel instead (section 2).
     - Listed risk: Magic's W is 18 to 36% above the field solution, 36%
       for the 2.5 um rings. With the load and CS stage at 0.73 times
       their W (same L) the loop gain at ff, 85 C, 1.62 V and 0.2 V falls
       by 1.1 dB (``signoff sim`` of the loop bench on a scaled copy of the
       schematic); that run also shrank their gate capacitance, so its phase
       margin is not a valid estimate and is not given.
   * - R20
     - Benches that name devices or unlabelled nets break on an extracted
       cell.
     - high
     - tid is a command bench (``python -m ossad_meas.tid``) that takes its
       NMOS list from $SIGNOFF_NETLIST, ossad_top and the kit's cells, and
       fails when the count of shifts that took effect differs; headroom
       keeps --schematic; TAIL is labelled in the op-amp layout.
     - tid row: 145 NMOS shifted at tt, one a ring with the dummies
       included, as many as the extracted netlist holds (``signoff sim
       signoff/ossad.toml tid --corner tt``).
       tests/test_bench_probes.py checks every net a bench probes against
       the extracted netlists.
   * - R21
     - The DAC's units match to about 3% and its steering switches were all
       1/0.15 um, so the MSB step's DNL is the largest.
     - medium
     - Steering switches scale with bit weight (0.42 um fingers, 13.44 um
       for bit 5 down to 0.42 um for bit 0). The pedestal of R18 keeps the
       typical part off the MSB step. A segmented (unary) top is not
       built. The model carries a weight error for each bit, and
       ``make yield`` draws the units' mismatch over 10,000 draws a corner
       (doc/yield.rst).
     - span bench, residual_offset rows and ``make yield``.
   * - R22
     - What RESET leaves adds to the next decision.
     - medium
     - The wake and offset benches print VOUT - VCAL at the end of each
       RESET (reset1_mv to reset6_mv). On the extracted core at ff_hot the
       last RESET ended at 3.0 mV, more than that bit's trial offset can
       give, so the last three bits now have a RESET of two cycles
       (failure 18); the wake-up takes 0.3 us more.
     - Wake bench at ff_hot, extracted core (``signoff sim
       signoff/ossad.toml wake --corner ff_hot``): bits 4 to 6 end RESET at
       0.12, 2.24 and 0.99 mV, against 4.9, 2.15 and 3.04 mV with one
       cycle; 2.24 mV lies within bit 5's trial offset of up to 2.5 LSB.
       Over the 30 runs of the offset bench in ``signoff run
       signoff/ossad.toml`` the last RESET ends within 1.02 mV.
       tests/test_logic.py checks the new schedule.
   * - C3
     - Cc at 5 pF lowers the pre-gain 1 + 2 pi GBW 250 ns to about 13.5 at
       ss_cold (gm1 250 uS), under the 21 of the residual budget.
     - medium
     - None in this cut: the residual offset is measured directly by the
       offset bench, and the latch's 3-sigma offset over the pre-gain is
       0.28 mV at ss_cold and 0.34 mV at ff_hot against 0.21 mV budgeted.
       A longer INTEGRATE would restore it.
     - residual_offset row: 0.74 mV worst over 10 samples at each corner
       (``signoff run signoff/ossad.toml``).

2. Enclosed-gate rings
======================

Every NMOS of the op-amp is a square enclosed gate: the drain is the inner
square of side a, the poly ring has gate length L, the source surrounds it
with 0.29 um of diffusion, and a 0.15 um poly tab crosses the source to the
gate contact. The source is not notched for the tab, because a notch leaves
field-oxide edges at the channel. The table below was printed by ``make rings``
(scripts/ring_table.py): one ring of each candidate size drawn with
layout/enclosed.py, extracted by ``signoff extract``, and the W/L of the same
ring (without its tab) from a finite-difference solution of the channel as a
uniform sheet between drain and source, times L.

.. include:: rings.txt
   :literal:

Magic's W follows 4(a + L) + min((a - 0.15)/2, L - 0.15), the mean perimeter
plus the source-to-source strip under the tab. Its L is the drawn L. The
field solution gives 18 to 36% less W, 36% for the rings with a = L that the
load and the CS stage use, which agrees with the 25 to 30% that a conformal
model was expected to give (R19). Because both groups use the same ring, their
ratio and the pair's operating point hold, but the devices on silicon may be
narrower than simulated; the effect on the loop gain is given in R19. The
schematic carries Magic's W and L so that LVS matches (R15).

3. Loop gain and phase margin on the schematic
==============================================

The first cut and the resized op-amp were run with the loop bench at
VIN = 0.2, 0.4 and 0.6 V at the three corners and the five crossings (section
4), on the schematic. The lowest figures of each are given below; every
figure is in doc/crossings_schematic.txt and in the loop lines of section 6.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Lowest loop gain
     - Lowest phase margin
     - Command
   * - first cut (pair 300/1.5, Cc 4 pF, 80 uA output)
     - 65.5 dB at ff, 85 C, 1.62 V, 0.2 V
     - 58.1 deg at ff_hot, 0.4 V
     - ``signoff sim`` of the loop bench on the first cut's sources at each
       corner and crossing
   * - resized (pair 300/3, rings 2.5/2.5, Cc 5 pF, 100 uA output)
     - 69.5 dB at ff, 85 C, 1.62 V, 0.2 V
     - 64.8 deg at ff, 85 C, 1.62 V, 0.6 V
     - ``make crossings`` (schematic) and ``signoff sim signoff/ossad.toml
       loop --schematic --corner C --at vin=V``

The loop bench over 10 mismatch samples at its worst point, ff, 85 C,
1.62 V (``signoff sim benches/crossings.toml loop --corner ff_hot_lv --at
vin=V --samples 10``, with and without --schematic), gives 69.0 to 70.0 dB
at 0.2 V on the schematic and 69.1 to 69.9 dB on the extracted core, and
63.7 to 65.4 degrees at 0.6 V on the schematic and 62.6 to 64.9 degrees on
the extracted core. At ff_hot, the worst sign-off corner, ``make review``
gives 70.2 to 70.9 dB at 0.2 V and 64.1 to 68.4 degrees at 0.6 V on the
extracted core (section 6).

4. Crossings
============

The shortest bench of each block was run at the five crossings that the
ranges allow, with ``make crossings`` (benches/crossings.toml): loop at 0.2,
0.4 and 0.6 V, step, startup, span and latch, once on the schematic and once
on the extracted core. The lowest or highest figure of each bench is given
below; the full lines are in doc/crossings_schematic.txt and
doc/crossings_extracted.txt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain, lowest (dB)
     - Phase margin, lowest (deg)
     - Settling (ns)
     - Start-up (us)
     - Span (mV)
     - Latch resolve (ns)
   * - ss, -40 C, 1.98 V
     - 73.4 / 73.5
     - 80.3 / 79.3
     - 215.8 / 199.8
     - 0.195 / 0.205
     - 23.9 / 23.9
     - 1.43
   * - ff, 85 C, 1.62 V
     - 69.5 / 69.5
     - 64.8 / 64.3
     - 180.1 / 189.7
     - 0.180 / 0.190
     - 37.0 / 37.0
     - 1.91
   * - ss, 85 C, 1.62 V
     - 71.9 / 71.9
     - 77.4 / 76.3
     - 232.3 / 202.4
     - 0.212 / 0.228
     - 33.4 / 33.4
     - 3.01
   * - ff, 85 C, 1.98 V, res and cap high
     - 71.3 / 71.3
     - 80.3 / 79.4
     - 218.9 / 231.3
     - 0.156 / 0.159
     - 33.4 / 33.4
     - 1.10
   * - ss, -40 C, 1.62 V, res and cap low
     - 73.4 / 73.4
     - 65.8 / 65.1
     - 171.0 / 165.4
     - 0.217 / 0.234
     - 25.8 / 25.8
     - 3.54

Each pair of figures is schematic / extracted core. The latch is a schematic
block, so it has one figure; its offset without mismatch stays within
0.1 mV at every crossing. The first cut, run the same way before the resize,
gave 65.5 dB at ff, 85 C, 1.62 V and 0.2 V (failure 12).

No block stops working at a crossing and no row is missed, so no crossing was
added as a corner of signoff/ossad.toml.

5. Before and after extraction
==============================

The loop and step benches were run on the schematic (``signoff sim
signoff/ossad.toml BENCH --schematic --corner C``) and on the extracted core
(the same without --schematic). The op-amp schematic carries no estimated
wire loads, because the extraction gives the real ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic
     - Phase margin, extracted
     - Settling, schematic
     - Settling, extracted
   * - tt
     - 75.7 deg
     - 74.8 deg
     - 175.4 ns
     - 170.1 ns
   * - ss_cold
     - 78.2 deg
     - 77.2 deg
     - 224.1 ns
     - 240.3 ns
   * - ff_hot
     - 67.4 deg
     - 66.9 deg
     - 178.1 ns
     - 187.6 ns

The phase margins are the lowest over VIN = 0.2, 0.4 and 0.6 V. Extraction
costs about 1 degree and up to 16 ns of settling at ss_cold, where the
Cc to OUT wiring and the LD1 routing add capacitance.

6. Operating point at the input range ends
==========================================

The lines below were printed by ``make review``: the headroom bench on the
schematic (op-amp in TRACK at code 32, voltages in mV, currents in uA,
conductances in uS), the span bench on the extracted DAC, the latch block
bench over 30 mismatch samples, and the loop bench over 10 samples at ff_hot.

.. include:: review.txt
   :literal:

7. Runs not done yet
====================

The published enclosed-gate model was not read
(R19). Antenna and density rules were not run on the drawn cells, which
signoff notes. The extracted op-amp holds 213 fF from OUT to CCT over the
MIM, which may count the plates a second time beside the MIM device; that was
not checked, and it is listed in signoff/pending.
