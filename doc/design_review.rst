==========================
OSSAD design review record
==========================

1. Findings and their coverage
==============================

The plan was reviewed before design work. Each finding below states the
failing case, its severity, the fix taken into the design and the test or run
that covers it. Each figure names the command that made it and says whether
it is on the schematic or the extracted core (the five analog blocks drawn
since section 13; before that the op-amp and trim DAC drawn and the other
blocks as schematics). Runs not done yet are marked "not run". Rows R1 to R22
and C3 give the figures of the design when each was closed; the loop rework
of R23 to R29 changed the op-amp, sections 3 to 11 give its figures now, R30
to R34 and section 12 cover the review of the loop work, R35 and
section 13 the drawing of the reference, switches and comparator, and R36
the reference's start-up branch.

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
     - WAKE of 12 cycles, 11 since the loop of R24; the start-up row covers
       the DAC gate line.
     - startup bench (bias_startup row, CI run of 2026-12-25): the gate
       line is within 5% in 0.17 us at tt, 0.24 us at ss_cold, 0.13 us at
       ff_hot and 0.14 us at ff_cold_rchigh.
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
       bench prints startup_su_mv, XMS3's gate (10.2 to 12.5 mV at tt over 10
       samples, CI run of 2026-12-25). A whole-circuit run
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
       Drawn comparator, extracted: 1.09, 1.07 and 1.14 mV (``make review``,
       section 13).
       Three sigma at ff_hot is 7.0 mV, over the 4.5 mV budget (C3).
   * - R18
     - The offset before trim is systematic; centring it puts half of all
       parts on the DAC's MSB transition.
     - low
     - The resize of R12 left the op-amp's own offset under 0.2 mV at every
       corner. Eight fixed units on LD2 (the pedestal of ossad_trimdac) now
       move the zero-trim code to 35.5, four codes off code 31/32.
     - Span bench os_zero_mv (extracted DAC, 60-unit diode): -0.15, -0.09
       and -0.22 mV at tt, ss_cold and ff_hot, the op-amp's own offset at
       zero net trim. Offset bench over 10 samples a corner (``signoff run
       signoff/ossad.toml``, 2026-12-24, every analog block drawn):
       pretrim_mv -1.35 to +0.86 mV, so no sample sits 4 LSB below zero net
       trim at code 31/32, and the pedestal's share at WAKE is 3.0 to
       6.0 mV.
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
       give, so the last three bits had a RESET of two cycles
       (failure 18). With the loop of R24 one cycle settles, so every RESET
       is one cycle again and WAKE is 11 cycles: the wake-up is 3.93 us.
     - Wake bench at ff_hot, extracted core (``signoff sim
       signoff/ossad.toml wake --corner ff_hot``): bits 4 to 6 end RESET at
       0.12, 2.24 and 0.99 mV, against 4.9, 2.15 and 3.04 mV with one
       cycle; 2.24 mV lies within bit 5's trial offset of up to 2.5 LSB.
       Over the 30 runs of the offset bench in ``signoff run
       signoff/ossad.toml`` the last RESET ends within 1.02 mV.
       Resized core, one cycle (wake bench on the extracted core at each
       corner): bits 4 to 6 end RESET at -0.16, 1.77 and 0.83 mV at tt,
       -0.22, 1.37 and 0.70 mV at ss_cold and -0.20, 2.19 and 1.00 mV at
       ff_hot, within 0.03 mV of the same runs with two cycles. Bit 5's figure is
       1.8 LSB at every corner, the trial code's own offset, so the 2.19 mV
       at ff_hot is not an unsettled RESET. tests/test_logic.py checks the
       schedule.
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
   * - R23
     - The loop bench's single voltage injection assumed that the impedance
       into S3 is far above the op-amp's output impedance. With the 300/3 um
       pair behind S3 it was not, and the bench printed 66.9 degrees at
       ff_hot and 0.6 V where double injection gives 49.1.
     - high
     - The loop bench injects a voltage and then a current at FBIN in one
       deck and combines them by Middlebrook's formula (ossad_meas.loop),
       and prints the gain margin and the closed-loop peaking beside the
       phase margin. tests/test_meas_loop.py runs the bench's sources and
       control block on a loop of known gain and catches a doubled current,
       a reversed voltage source and a lost sign. The model is fitted to
       this loop gain (section 10).
     - Landed core: 49.1 to 69.9 degrees at the corners, 40.8 to 54.6 over
       10 mismatch samples at ff_hot and 0.4 V, 2.9 dB of peaking
       (section 3). Resized core, every analog block drawn: 65.1 degrees at
       ff_hot and 61.1 at the worst crossing, no peaking at any corner or crossing, and
       58.6 to 64.2 degrees over 10 mismatch samples at that crossing
       (``make review``), 59.7 to 64.8 with every analog block drawn
       (section 3).
       The single injection now reads 3 to 4 degrees high.
   * - R24
     - Rz of 2.9 kohm left a loop-gain floor near gm1 Rz / 2, about -5 dB,
       so the gain margin was 5.3 to 9.3 dB and the step rang at 20 MHz.
     - high
     - Rz 1.5 kohm (l = 4 um), Cc 5.7 pF, a 150/3 um pair at 50 uA, load
       rings a 3 L 3, CS stage 32 rings at 120 uA (section 8). Stretch rows
       phase_margin_60, gain_margin_10 and dc_gain_69 in signoff/ossad.toml.
     - Extracted core (every analog block drawn), every corner and crossing
       at 0.2, 0.4 and 0.6 V: phase margin 61.1 degrees or more, gain margin
       11.6 dB or more, DC gain 69.2 dB or more (sections 3 and 4). Step
       160.5 ns at ss_cold and 162.0 ns at the worst crossing, so settle_200
       is met; the aim of 150 ns is missed by up to 12 ns.
   * - R25
     - LD1 carried 1,588 um2 of CS gate, more than Cc, and LD2 740 um2.
     - medium
     - Rings were taken off the CS stage and load at the same L and current
       and the gain lost and the phase crossover gained were printed
       (section 8). The CS stage keeps 32 rings for the gain at 0.2 V; the
       second pole was raised by halving the pair's gate behind S3 and by
       the 120 uA output stage instead.
     - Trade table of section 8 (loop bench on the schematic).
   * - R26
     - A larger Cc lowers the search's pre-gain, and the yield model drew a
       latch sigma of 1.48 mV where the latch bench gives 2.33 mV.
     - medium
     - The residual budget is taken again with each corner's pre-gain and
       the latch bench's sigma (section 9). It stays under 1.5 mV, so
       INTEGRATE keeps 3 cycles. ``make yield`` runs the latch bench over 30
       samples at each corner and draws vos_latch from its sigma.
     - Section 9 and doc/yield.rst (make yield of 2026-12-23).
   * - R27
     - The extraction's 213 fF from OUT to CCT might count the MIM's plates
       twice.
     - medium
     - A lone MIM drawn with the core's function and extracted by Magic
       (scripts/mim_lone.py) gives the same 84 aF/um2 over the plate, which
       the kit's tech file applies through capm because capm lies after
       metal4 in its plane order. ``make extract`` (scripts/extract_opamp.py)
       extracts the op-amp with capm between metal3 and metal4, and
       signoff simulates that netlist.
     - Section 11. OUT to CCT is 2.8 fF; on the landed core the phase margin
       at tt fell from 61.3 to 58.9 degrees. The pending item
       extraction_mim is closed.
   * - R28
     - The crossings lacked ff at -40 C.
     - low
     - ff_cold_lv and ff_cold_hv (ff, -40 C, 1.62 and 1.98 V) added to
       benches/crossings.toml and ``make crossings``.
     - Section 4: 63.4 and 64.9 degrees, extracted core.
   * - R29
     - No input capacitance was given for VIN, and the noise came from the
       peaking loop.
     - low
     - benches/vincap.sp measures VIN's capacitance in TRACK, small-signal
       and over a 0.4 V step. The noise bench prints the total and the band
       that holds the middle half of its power; noise_200 is a stretch row.
     - Datasheet pin table and noise section (``make review``). The noise
       was 219 to 312 uV rms, and noise_200 was missed, until the reference
       was filtered (R35): 125 to 193 uV rms, met at every corner.
   * - R30
     - The span bench took its reference at code 32 with the half cell,
       4 LSB below zero net trim (code 35.5, the pedestal counted). It
       printed 23.0 mV at ss_cold where the reach toward code 63 was
       20.1 mV, and 19.6 mV in the worst of 10 mismatch samples. The offset before trim carried
       the same 4 LSB.
     - high
     - The span bench takes zero net trim (code 36 with the half cell) as
       its reference and prints the reach each side; trim_span's wording in
       the locked file says so. The DAC's diode is 60 units instead of 68,
       which gives 13% more unit current (section 12). The offset bench
       takes the offset before trim to zero net trim from the WAKE code and
       the trimmed code, and prints the pedestal's share and the LSB beside
       it (failure 28).
     - Span bench on the extracted DAC: 22.8 mV at ss_cold, 22.5 mV at the
       worst crossing (ss, -40 C, 1.98 V) and 21.8 to 24.9 mV over 10
       mismatch samples at ss_cold (section 12). The mean of codes 35 and
       36 agrees with the reference within 2 uV, and the offset bench's
       pretrim_mv at tt without mismatch (-0.151 mV) agrees with the span
       bench's os_zero_mv (-0.153 mV).
   * - R31
     - The headroom bench scaled the CS stage by 5 and the output source by
       10, where the netlist has 4 and 12, and printed 157.4 uA of output
       current at tt against 125.9 uA.
     - medium
     - The bench sums each stage over its named instances, which
       tests/test_headroom_units.py holds to the parallel units of the
       netlist, and prints the tail and output node balances (failure 29).
     - ``make review`` (section 6): balances under 0.1 nA at every corner.
   * - R32
     - No planted circuit fault was caught through a figure of the model.
     - medium
     - Row model_phase_margin of signoff/ossad.toml holds the phase margin
       of the model's fitted loop to 55 degrees, read from the model bench's
       loop fit alone (bench model_loop), and the Miller fault names it. A
       row on the model's settling would not catch it (failure 31).
     - Faults check of ``signoff run signoff/ossad.toml`` (section 10).
   * - R33
     - With one-cycle RESET the previous trial's excursion was estimated to
       leave 0.13 mV at the input at ss_cold, over the 0.08 mV budget line.
     - low
     - The offset bench prints reset_residue_mv, VOUT - VCAL at the end of
       each RESET less the offset of that trial code, and the budget takes
       it over each corner's pre-gain (section 9).
     - Offset bench at ss_cold without mismatch: a 124.9 mV excursion
       leaves 0.68 mV at the end of the next RESET, 0.06 mV at the input.
       Offset rows of ``signoff run signoff/ossad.toml`` (section 9).
   * - R34
     - WAKE of 11 cycles covers the op-amp's lift of VOUT only while the
       reference starts within about 0.95 us.
     - low
     - The reference must keep its start-up well under 0.95 us at every
       corner when it is resized for enclosed gates, or WAKE grows with it.
     - Before the resize, bias_startup row of ``signoff run
       signoff/ossad.toml`` (2026-12-24, 03:30 UTC): 0.19, 0.26 and 0.15 us
       at tt, ss_cold and ff_hot. The reference was resized for enclosed
       gates and filtered for noise (R35), which slowed its start-up to 0.42,
       0.59, 0.32 and 0.52 us at tt, ss_cold, ff_hot and ff_cold_rchigh on
       the extracted cell alone (bias_start row of ``signoff run
       signoff/ossad_core.toml``, CI run of 2026-12-25) and 0.55 us or less
       at the crossings (section 4).
   * - R35
     - The reference set 64 to 72% of the output noise power at every corner
       (XMN1 alone 22 to 26%, then XMP1, XMP2 and the op-amp's two sinks, 7
       to 11% each), and section 7 put the noise on the op-amp's pair and
       load, which the per-device summary does not bear out.
     - medium
     - The noise bench keeps ngspice's per-device summary, prints each
       block's share and writes the devices ranked (noise_contributors.txt).
       The reference was redrawn with L 2 um enclosed gates and gives the
       op-amp a sink branch of its own, degenerated by 2 x 52 um of poly
       and filtered by a 1.15 pF MIM to about 2.3 MHz (failures 32 and 33).
     - Noise bench at each corner, VIN 0.4 V (section 7): the reference's
       share 8.7, 9.6 and 8.3% at tt, ss_cold and ff_hot, and 158, 125 and
       193 uV rms; noise_200 is met at every corner.
   * - R36
     - At ff, -40 C, 1.98 V, high R and C, XMS1 outran the one start-up
       copy, so XMS3 stayed on and the reference oscillated.
     - high
     - Three copies (failure 44).
     - Corner ff_cold_rchigh: bias_start, bias_startup_off, bias_startup and
       wake rows.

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

3. Loop gain and phase margin by double injection
=================================================

The loop bench breaks the loop between OUT and S3 (port FBIN of ossad_top),
runs a voltage injection and then a current injection there, and combines
them as T = (Tv Ti - 1)/(Tv + Ti + 2). It prints the DC gain, the unity-gain
frequency, the phase margin (least over every 0 dB crossing), the gain margin
(at the first -180 degree crossing above unity gain), the phase margin that
the voltage injection alone gives (pm_single_deg), and three closed-loop
peaks from a third AC run with the loop closed: VOUT/VIN (peak_db), INN/INP
(peak_fb_db) and T/(1 + T) (peak_loop_db). VOUT/VIN also passes S1 and the
pair's gate, and INN/INP carries the pair's common-mode path through the
tail, so neither equals T/(1 + T) exactly. They are printed as an independent
check: a loop with a margin of 60 degrees or more must not peak.

The landed core (extracted by signoff's own Magic run, with the MIM plates
counted twice, section 11) gave the figures below, worst over VIN = 0.2, 0.4
and 0.6 V (``signoff sim signoff/ossad.toml loop --corner C`` and
``signoff sim benches/crossings.toml loop --corner C --at vin=V`` with the
op-amp schematic and layout of commit 6d209c7).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (deg)
     - Gain margin (dB)
     - Unity gain (MHz)
     - Peaking (dB)
   * - tt
     - 72.7
     - 61.3 (0.6 V)
     - 6.9
     - 11.6
     - 0.6
   * - ss_cold
     - 72.9
     - 67.9 (0.6 V)
     - 8.7
     - 8.0
     - 0.0
   * - ff_hot
     - 70.6
     - 49.1 (0.6 V)
     - 5.3
     - 16.0
     - 3.0
   * - ss, -40 C, 1.98 V
     - 73.5
     - 64.2 (0.4 V)
     - 7.7
     - 11.8
     - 0.6
   * - ff, 85 C, 1.62 V
     - 69.5
     - 50.2 (0.6 V)
     - 5.6
     - 13.6
     - 2.3
   * - ss, 85 C, 1.62 V
     - 71.9
     - 63.5 (0.6 V)
     - 6.7
     - 9.5
     - 0.7
   * - ff, 85 C, 1.98 V, res and cap high
     - 71.3
     - 64.0 (0.4 V)
     - 6.6
     - 10.7
     - 1.0
   * - ss, -40 C, 1.62 V, res and cap low
     - 73.4
     - 53.2 (0.6 V)
     - 7.1
     - 13.2
     - 1.1
   * - ff, -40 C, 1.62 V
     - 72.9
     - 56.2 (0.6 V)
     - 7.4
     - 12.5
     - 0.4
   * - ff, -40 C, 1.98 V
     - 73.4
     - 55.0 (0.4 V)
     - 6.9
     - 15.4
     - 1.3

Over 10 mismatch samples at ff_hot and 0.4 V (``--samples 10``) the landed
core gave 40.8 to 54.6 degrees, 4.3 to 6.5 dB of gain margin and 1.1 to
5.2 dB of peaking.

The resized op-amp (sections 8 and 11) gives the figures below on the
extracted core, the five analog blocks drawn (corners from the loop bench of
the CI run in the README, crossings from ``make crossings`` of section 4).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (deg)
     - Gain margin (dB)
     - Unity gain (MHz)
     - Peaking (dB)
   * - tt
     - 73.2
     - 69.4 (0.6 V)
     - 12.8
     - 8.5
     - 0.0
   * - ss_cold
     - 74.0
     - 70.9 (0.6 V)
     - 13.9
     - 6.8
     - 0.0
   * - ff_hot
     - 70.4
     - 65.1 (0.6 V)
     - 11.6
     - 10.7
     - 0.0
   * - ff_cold_rchigh (ff, -40 C, 1.98 V, res and cap high)
     - 73.9
     - 73.9 (0.2 V)
     - 14.1
     - 7.4
     - 0.0
   * - ss, -40 C, 1.98 V
     - 74.4
     - 73.1 (0.2 V)
     - 13.9
     - 7.8
     - 0.0
   * - ff, 85 C, 1.62 V
     - 69.2
     - 63.7 (0.6 V)
     - 11.6
     - 9.7
     - 0.0
   * - ss, 85 C, 1.62 V
     - 72.2
     - 72.2 (0.6 V)
     - 12.6
     - 6.8
     - 0.0
   * - ff, 85 C, 1.98 V, res and cap high
     - 71.5
     - 75.1 (0.2 V)
     - 13.0
     - 7.1
     - 0.0
   * - ss, -40 C, 1.62 V, res and cap low
     - 74.2
     - 61.1 (0.6 V)
     - 12.3
     - 10.5
     - 0.0
   * - ff, -40 C, 1.62 V
     - 73.4
     - 63.4 (0.6 V)
     - 12.6
     - 9.9
     - 0.0
   * - ff, -40 C, 1.98 V
     - 74.0
     - 64.9 (0.4 V)
     - 12.5
     - 11.3
     - 0.0

The DC gain is lowest at 0.2 V everywhere, and the phase margin at 0.6 V
but at ff_cold_rchigh and three crossings. Over 10
mismatch samples at the worst point, ss, -40 C, 1.62 V, res and cap low
(``make review``, with the five analog blocks extracted), the phase margin
is 61.7 to 64.8 degrees at 0.2 V, 61.3 to 64.4 at 0.4 V and 59.7 to 62.4 at
0.6 V, and the gain margin 11.5 dB or more. At ff_hot the same run gives
64.2 to 66.9 degrees and a gain margin of 10.9 dB or more. The run before
the reference, switches and comparator were drawn gave 58.6 to 64.2 degrees
at that crossing. The voltage injection
alone now reads 3 to 4 degrees high, against 11 to 18 before, because the
pair's gate behind S3 is half as large.

4. Crossings
============

The shortest bench of each block was run at the eight crossings that the
ranges allow, with ``make crossings`` (benches/crossings.toml): loop at 0.2,
0.4 and 0.6 V, step, startup, span and latch, once on the schematic and once
on the extracted core. The lowest or highest figure of each bench is given
below; the full lines are in doc/crossings_schematic.txt and
doc/crossings_extracted.txt, from the run of 2026-12-25 (01:24 to 02:26 UTC,
``make -j2 crossings``) with the five analog blocks drawn and the three
start-up copies of R36; the extracted core there holds all five. Span is the reach toward code 63 about zero net trim, the
smaller side (section 12).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop gain, lowest (dB)
     - Phase margin, lowest (deg)
     - Gain margin, lowest (dB)
     - Settling (ns)
     - Start-up (us)
     - Span (mV)
     - Latch resolve (ns)
   * - ss, -40 C, 1.98 V
     - 74.4 / 74.4
     - 75.1 / 73.1
     - 14.7 / 13.9
     - 159.4 / 155.4
     - 0.520
     - 22.8
     - 3.88
   * - ff, 85 C, 1.62 V
     - 69.2 / 69.2
     - 65.7 / 63.7
     - 12.0 / 11.6
     - 85.0 / 86.9
     - 0.355
     - 38.7
     - 5.23
   * - ss, 85 C, 1.62 V
     - 72.2 / 72.2
     - 74.1 / 72.2
     - 13.1 / 12.6
     - 163.5 / 155.2
     - 0.548
     - 33.7
     - 7.76
   * - ff, 85 C, 1.98 V, res and cap high
     - 71.4 / 71.5
     - 76.8 / 75.1
     - 13.4 / 13.0
     - 166.5 / 162.0
     - 0.501
     - 34.7
     - 3.15
   * - ss, -40 C, 1.62 V, res and cap low
     - 74.1 / 74.2
     - 63.2 / 61.1
     - 12.9 / 12.3
     - 94.9 / 115.8
     - 0.382
     - 25.1
     - 8.84
   * - ff, -40 C, 1.62 V
     - 73.4 / 73.4
     - 65.4 / 63.4
     - 13.2 / 12.6
     - 97.6 / 98.9
     - 0.371
     - 26.2
     - 7.22
   * - ff, -40 C, 1.98 V
     - 74.0 / 74.0
     - 67.0 / 64.9
     - 13.1 / 12.5
     - 87.7 / 85.9
     - 0.317
     - 25.9
     - 2.83
   * - ff, -40 C, 1.98 V, res and cap high
     - 73.9 / 73.9
     - 75.8 / 73.9
     - 14.7 / 14.1
     - 167.2 / 163.5
     - 0.517
     - 23.7
     - 3.28

Each pair of figures is schematic / extracted core; start-up, span and the
latch's decision time are extracted. The start-up is the filtered
reference's (R34, R35), 0.55 us at most against 0.24 us before it was
redrawn. The startup bench also prints SU, the start-up device's gate,
averaged over the last of 6 us after the EN edge: 5.1 to 22.5 mV at the
crossings (extracted), with no ripple on the sink currents. The latch's decisions are about twice as slow as on its
schematic (section 13). The settling at ss, -40 C, 1.62 V with low passives
carries an overshoot of 11.2 mV after slewing, which the step bench prints
as ring_mv; it is back in the band within 120 ns. The
first op-amp, run the same way, gave 65.5 dB at ff, 85 C, 1.62 V and 0.2 V
(failure 12), and the landed op-amp settled in up to 231 ns at ff, 85 C,
1.98 V with high passives.

Before R36, the reference's start-up branch stayed on at ff, -40 C,
1.98 V with high passives, and the reference oscillated there (failure 44).
That crossing is the corner ff_cold_rchigh of signoff/ossad.toml and
signoff/ossad_core.toml, where every row that runs at all corners is met. The
fix also turned off the branch at ss, -40 C, 1.98 V, where the schematic
sweep of failure 44 had put SU at 0.54 V without oscillation, which moved that row's figures above (phase
margin 73.5 to 73.1 degrees and start-up 0.536 to 0.520 us, extracted). No
block stops working at another crossing and no row is missed.

5. Before and after extraction
==============================

The loop and step benches were run on the schematic (``signoff sim
signoff/ossad.toml BENCH --schematic --corner C``) and on the extracted core
(the same without --schematic, with the netlist of ``make extract``). The
op-amp schematic carries no estimated wire loads, because the extraction
gives the real ones. These runs predate the drawing of the reference,
switches and comparator (section 13), and were not repeated after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic
     - Phase margin, extracted
     - Settling, schematic
     - Settling, extracted
   * - tt
     - 70.8 deg
     - 68.8 deg
     - 116.0 ns
     - 114.8 ns
   * - ss_cold
     - 71.7 deg
     - 69.9 deg
     - 164.5 ns
     - 159.0 ns
   * - ff_hot
     - 66.6 deg
     - 64.5 deg
     - 81.1 ns
     - 84.5 ns

The phase margins are the lowest over VIN = 0.2, 0.4 and 0.6 V. Extraction
costs about 2 degrees, and changes the settling by less than 6 ns. Before
the resize it cost about 1 degree on signoff's own extraction, which counted
the MIM's plates twice and so added 4% to Cc (section 11).

6. Operating point at the input range ends
==========================================

The lines below were printed by ``make review``: the headroom bench on the
schematic (op-amp in TRACK at code 32, voltages in mV, currents in uA,
conductances in uS), the span, noise and VIN capacitance benches on the
extracted core, the latch block bench over 30 mismatch samples, and the loop
bench over 10 samples at ff_hot and at ss, -40 C, 1.62 V with low passives.

The headroom bench sums every stage's current, gm and gds over its named
instances, which tests/test_headroom_units.py holds to the parallel units of
the op-amp's netlist. Its lines before this run scaled one unit by 5 for the
CS stage and by 10 for the output source, the counts of the op-amp before
the loop resize, and gave 157.4 uA of output current at tt and 0.2 V where the
netlist carries 125.9 uA (R31). tail_balance_na and out_balance_na are the
tail's current less the pair's and the output source's less the CS stage's,
and stay under 0.1 nA at every corner. i_other_ua is the rest of the VDDA
current (reference, DAC and latch), which does not move with VIN.

.. include:: review.txt
   :literal:

7. Noise and VIN capacitance
============================

The noise bench (.noise in TRACK at code 32, VIN = 0.4 V, the five analog
blocks extracted) and the VIN capacitance bench (benches/vincap.sp, VIN
driven by an ideal source) were run by ``make review``. The noise band is the
range that holds the middle half of the output noise power.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output noise (uV rms)
     - Middle half of the power (MHz)
     - VIN capacitance at 100 kHz (pF)
     - At 10 MHz (pF)
     - Over a 0.4 V step (pF)
   * - tt
     - 158
     - 11.3 to 34.4
     - 0.68
     - 0.99
     - 0.68 up, 0.70 down
   * - ss_cold
     - 125
     - 9.2 to 29.5
     - 0.75
     - 1.01
     - 0.75 up, 0.78 down
   * - ff_hot
     - 193
     - 13.6 to 39.3
     - 0.63
     - 0.93
     - 0.64 up, 0.64 down

The noise bench keeps ngspice's per-device summary (.noise with one point a
summary), adds each device's integrated output noise power to its block and
writes the devices ranked to noise_contributors.txt in its run folder. The
table below gives each block's share of the output noise power before and
after the reference was redrawn. The figures before are the same bench on
the sources before this change (the op-amp and DAC extracted, the reference,
switches and comparator as schematics), run at every corner with
``signoff sim signoff/ossad.toml noise --corner C --at vin=0.4``; those after
are the ``make review`` run above. "Outside" is the bench's own 1 kohm pixel
source resistor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output noise, before (uV rms)
     - Reference, before
     - Op-amp, before
     - Output noise, after (uV rms)
     - Reference, after
     - Op-amp, after
     - DAC, switches, outside, after
   * - tt
     - 263
     - 67.2%
     - 30.5%
     - 158
     - 8.7%
     - 84.9%
     - 1.0, 0.5, 4.9%
   * - ss_cold
     - 219
     - 71.6%
     - 26.2%
     - 125
     - 9.6%
     - 83.5%
     - 1.0, 0.6, 5.4%
   * - ff_hot
     - 312
     - 64.3%
     - 33.4%
     - 193
     - 8.3%
     - 85.8%
     - 1.0, 0.5, 4.4%

Before, the reference's largest devices were XMN1 (24.2% at tt), XMP1 and
XMP2 (9.4 and 9.0%), the two sinks into IOPA (7.8% each) and RS (4.4%). Its
current noise reaches OUT through the op-amp's mirrors, which copy IOPA five
times into the tail and twelve times into the output source, and the loop
cannot suppress that current near crossover. Section 7 of this record said
before that the noise was the pair's and load's; the per-device summary does
not bear that out (R35). The reference now feeds the op-amp through a sink
branch of its own, filtered to about 2.3 MHz (failures 32 and 33). After,
the op-amp's own devices lead, summed over their extracted units at tt: its
PMOS mirror, tail and output source (27.3%, of which the IBIAS diode alone
17.1%), the first-stage load (24.3%), the CS stage (21.8%), the pair (6.4%)
and Rz (5.0%). The same order holds at ss_cold and ff_hot. noise_200 is met
at every corner. Below crossover the loop bootstraps the pair's gate, so VIN
sees about 0.7 pF (S1, INP's wiring and what is left of the gate); near
crossover the bootstrap fades and it rises to 1 pF.

8. Loop proportions
===================

Each line below is the loop bench on the schematic at ff, 85 C, 1.62 V, the
crossing where the DC gain and the gain margin are lowest, with rings taken
off the CS stage or the load of the final op-amp at the same ring size and
current (``signoff sim benches/crossings.toml loop --schematic --corner
ff_hot_lv --at vin=V`` on edited copies of spice/ossad_opamp.spice). The gain
is at VIN = 0.2 V, the phase crossover and unity gain at 0.6 V, and the
margins are the lowest over the three levels.

.. list-table::
   :header-rows: 1

   * - CS rings
     - Load rings each
     - DC gain (dB)
     - -180 degrees at (MHz)
     - Unity gain (MHz)
     - Gain margin (dB)
     - Phase margin (deg)
   * - 32
     - 6
     - 69.21
     - 32.9
     - 9.61
     - 11.81
     - 64.33
   * - 28
     - 6
     - 68.63
     - 34.7
     - 9.68
     - 12.11
     - 65.62
   * - 24
     - 6
     - 67.84
     - 36.9
     - 9.75
     - 12.46
     - 66.91
   * - 20
     - 6
     - 66.71
     - 39.4
     - 9.80
     - 12.90
     - 68.16
   * - 32
     - 8
     - 68.89
     - 32.4
     - 9.42
     - 12.37
     - 62.63
   * - 32
     - 5
     - 69.40
     - 33.3
     - 9.71
     - 11.54
     - 65.32
   * - 32
     - 4
     - 69.62
     - 33.8
     - 9.79
     - 11.29
     - 66.42

Each CS ring taken off raises the phase crossover by about 0.5 MHz and costs
about 0.2 dB of gain at 0.2 V, where the stage is close to leaving
saturation, so the CS stage keeps the 32 rings that hold 69 dB. Fewer load
rings help the phase margin but cost gain margin, and six keep the load's
mismatch area. The rest of the margin came from the proportions below,
reached in this order (schematic, worst over ff_hot and ff, 85 C, 1.62 V,
and over every corner and crossing where marked; settling at ss_cold).

.. list-table::
   :header-rows: 1

   * - Step
     - Phase margin (deg)
     - Gain margin (dB)
     - DC gain (dB)
     - Settling (ns)
   * - landed op-amp (Rz 2.9 kohm, Cc 5 pF, pair 300/3 at 40 uA)
     - 49.2
     - 5.5
     - 69.5
     - 224
   * - Rz 1.45 kohm, Cc 6 pF (every corner)
     - 57.7
     - 10.2
     - 69.5
     - not run
   * - and CS 24 rings, load 5 rings (every corner)
     - 61.6
     - 10.3
     - 68.95
     - 210
   * - and pair 150/3 at 60 uA, load a 3 L 3, CS 28 rings
     - 62.2
     - 10.9
     - 69.3
     - 150
   * - and CS 32 rings at 120 uA (every corner)
     - 62.3
     - 10.8
     - 69.1
     - 158
   * - and tail 50 uA, Cc 5.7 pF: final (every corner)
     - 62.5
     - 11.8
     - 69.2
     - 164

The 60 uA tail was given up because it took the trim span at ss_cold to
20.05 mV against the 20 mV row (failure 25). Shorter rings (L = 2 um) for the
CS stage and load cost 2.7 dB of gain at every level (failure 24). The
active current is 249 uA at tt against 218 uA before (supply bench), within
the 400 uA row.

9. Residual offset budget
=========================

The latch decides on VOUT - VCAL after 250 ns of INTEGRATE, so its offset is
divided by the pre-gain 1 + 2 pi GBW 250 ns. The budget below takes each
corner's gain-bandwidth and LSB from the model bench and the input-level and
RESET terms from the offset bench, all in the sign-off run of the README's
section 5 (2026-12-24, the five analog blocks extracted), and the latch
bench's sigma over 30 mismatch samples (``make review``, drawn comparator). The input-level term is the largest spread of the residual
over 0.2, 0.4 and 0.6 V in any of the 10 samples (level_spread_mv), which
replaces the plan's estimate of 0.20 mV. The RESET term is the largest
reset_residue_mv of the 10 samples (VOUT - VCAL at the end of a RESET less
the offset of that trial code) over the pre-gain (R33). DNL (0.15 mV),
kickback (0.05 mV) and switch charge and leakage (0.08 mV) keep the plan's
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - GBW (MHz)
     - Pre-gain
     - Latch sigma (mV)
     - 3 sigma over pre-gain (mV)
     - Half LSB (mV)
     - Input level (mV)
     - RESET residue, at VOUT / at the input (mV)
     - Sum (mV)
   * - tt
     - 8.34
     - 14.1
     - 1.09
     - 0.23
     - 0.56
     - 0.09
     - 0.47 / 0.03
     - 1.20
   * - ss_cold
     - 6.69
     - 11.5
     - 1.07
     - 0.28
     - 0.42
     - 0.10
     - 1.11 / 0.10
     - 1.18
   * - ff_hot
     - 10.61
     - 17.7
     - 1.14
     - 0.19
     - 0.70
     - 0.05
     - 0.44 / 0.02
     - 1.25

The sum stays under the 1.5 mV limit at every corner, so INTEGRATE keeps 3
cycles; a fourth cycle would add 0.6 us to a wake-up of 3.93 us. The DAC's
60-unit diode (section 12) raised every half LSB by 13%, 0.08 mV at ff_hot,
where the sum was 1.47 mV with the 68-unit diode and the plan's input-level
estimate. With that estimate in place of the measured spread the ff_hot sum
would now be 1.40 mV. The pre-gain is lower than the plan's 21 at every
corner. The latch's share was about twice the plan's 0.21 mV with the
schematic comparator (sigma 1.60, 1.27 and 2.33 mV, sums of 1.29, 1.22 and
1.43 mV); the drawn comparator's lower sigma brings it to 0.19 to 0.28 mV. The DNL term
assumes units matched to 1%; the drawn units match to about 3% (R21), which
the yield run draws.

R33 estimated 0.13 mV at the input for one-cycle RESET at ss_cold, from an
excursion of about 76 mV and a time constant near 25 ns. The offset bench at
ss_cold without mismatch shows the largest excursion, 124.9 mV at the end of
bit 4's INTEGRATE, leaving 0.68 mV at the end of the next RESET, about 0.5%
(a time constant near 19 ns), and over the 10 samples the largest residue is
0.98 mV, 0.09 mV at the input (1.11 mV, 0.10 mV, with every block
extracted). The residue at the input is the previous
trial's own offset times that fraction, whatever the pre-gain.

The residual offset and the trim yield before and after the diode change are
given below. The transistor figures are the worst of 10 fixed-seed samples
(offset rows of ``signoff run signoff/ossad.toml``), and the model figures
the worst of 10,000 draws of ``make yield`` (doc/yield.rst). Only the worst
transistor figure of the run before the change was recorded.

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB before / after (mV)
     - Residual, transistors, before / after (mV)
     - Residual, model yield run, before / after (mV)
   * - tt
     - 0.963 / 1.093
     - not recorded / 0.66
     - 1.004 / 1.000
   * - ss_cold
     - 0.736 / 0.835
     - not recorded / 0.51
     - 0.806 / 1.011
   * - ff_hot
     - 1.201 / 1.362
     - 0.65 / 0.92
     - 1.011 / 1.191

10. Model fit
=============

The model bench fits the Verilog-A model's gain-bandwidth and pole pair to
the double-injection loop gain from 100 kHz to twice the unity-gain
frequency. In the ``make yield`` model run the fit's RMS log error is 0.003
at tt, 0.002 at ss_cold and 0.006 at ff_hot, and the model's step settles
within 5.5%, 8.9% and 3.4% of the extracted core's (model_agreement met at
every corner, against 20.16% at ss_cold before). The ringing tail that the
old loop gave is gone, so a linear pole pair carries the step.

A model fitted to the loop gain follows the circuit it was fitted to, so
with the Miller capacitor at half its value (tests/faults/miller_half.patch)
model_agreement stays within 16.5% on the schematic (4.4%, 16.5% and 3.9% at
tt, ss_cold and ff_hot; ``signoff sim signoff/ossad.toml model --schematic``
on a patched copy). That fault is caught by the phase_margin row instead,
30.5 degrees at ff_hot on the extracted core.

The fitted loop's phase margin is a figure of the model that the Miller
fault moves, so the row model_phase_margin of signoff/ossad.toml (a row of
the design's own) holds it to the phase_margin row's 55 degrees, and the
Miller fault names it (R32). The row reads the bench model_loop, which runs
the model bench's loop run and fit alone (``python -m ossad_meas.model
--loop``, about 13 s for the three corners), so that the fault stays short.
On the extracted core the fitted loop gives 69.5, 71.1 and 65.4 degrees at
tt, ss_cold and ff_hot, against 69.2, 70.9 and 64.8 degrees for the
transistors, and with the Miller capacitor halved 37.6, 40.9 and 32.0
degrees (``signoff sim signoff/ossad.toml model_loop`` on the working tree
and on a patched copy, with the DAC's 68-unit diode). The model's settling
was tried first for this row and does not serve: with Cc halved the model
still settles in 219, 230 and 224 ns, inside the 300 ns limit, because the
doubled gain-bandwidth offsets the ringing (failure 31).

11. Miller capacitor extraction
===============================

scripts/mim_lone.py draws a lone cap_mim_m3_1 with pmos.mim_cap, the core's
function, extracts it with the commands of signoff's extraction, and
simulates the extracted netlist against the kit's device
(``.venv/bin/python scripts/mim_lone.py 50 55``).

.. list-table::
   :header-rows: 1

   * - Side (um)
     - Kit device, tt (fF)
     - Extracted TOP to BOT beside the device (fF)
     - With capm between metal3 and metal4 (fF)
   * - 50
     - 5030
     - 212.6
     - 2.7
   * - 55
     - 6083
     - 256.9
     - 3.0

The extra capacitance fits 84.04 aF/um2 of met4 plate, which is the kit
tech file's met4-over-met3 overlap (84.03). The tech file places capm on a
plane after metal4, so the overlap is counted through the MIM, whose device
already carries it. The op-amp is now extracted by ``make extract``
(scripts/extract_opamp.py) with a copy of the tech file whose only change is
the plane order, and signoff simulates that netlist. OUT to CCT is 2.8 fF,
the devices are the same as with the kit's order, and the wiring is 1,212 fF
against 1,451 fF. The pending item extraction_mim is closed.

12. Trim reach about zero net trim
==================================

The DAC steers 63 units between LD1 and LD2 and puts its eight pedestal units
on LD2, so zero net trim lies at code 35.5 (36 with the half cell) and the
reach toward code 63 is 27.5 LSB against 35.5 LSB toward code 0. The span
follows 1/(gm/Id) of the pair and is least at ss_cold, while the
quantisation of the residual budget is half the ff_hot LSB. Three levers
were weighed on the span bench (``signoff sim signoff/ossad.toml span
--corner C``): the diode's unit count, which scales every LSB, the pedestal,
which moves zero net trim, and the pair's gm, which would undo the loop of
R24 and was not tried.

.. list-table::
   :header-rows: 1

   * - DAC
     - Reach at ss_cold, toward 0 / 63 (mV)
     - LSB tt / ss_cold / ff_hot (mV)
     - Zero net trim from the MSB step
     - View
   * - diode 68, pedestal 8 (landed)
     - 26.2 / 20.1
     - 0.963 / 0.736 / 1.201
     - 4 LSB
     - extracted
   * - diode 60, pedestal 8 (chosen)
     - 29.8 / 22.8
     - 1.093 / 0.835 / 1.362
     - 4 LSB
     - extracted
   * - diode 64, pedestal 4
     - 26.2 / 22.9
     - 1.023 / 0.780 / 1.278
     - 2 LSB
     - schematic

The landed LSBs are those of the span lines of the earlier ``make review``,
whose codes 0 and 63 the new bench shares. A pedestal of four units would
grow the LSB by 6% instead of 13%, but it puts zero net trim 2 LSB from the
MSB step. The op-amp's own offset has a sigma of about 1.0 mV (doc/yield.rst),
1.0 LSB at tt and 1.2 LSB at ss_cold with that DAC, so about 6% of parts at tt
and 9% at ss_cold would trim across that step, whose DNL has a sigma of 0.24
LSB (R21). With eight units, as R18 chose, about 0.1% of parts do, so the diode was
taken to 60 units and the pedestal kept. The array keeps its common
centroid: 15 diode quads in place of 17, 33 rows in place of 35, and the
cell is 45.8 x 43.5 um.

The chosen DAC was run on the extracted cell at every corner and crossing
and over 10 fixed-seed mismatch samples at ss_cold. The reach toward code 63
is the smaller everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reach toward 0 (mV)
     - Reach toward 63 (mV)
     - LSB (mV)
   * - tt
     - 39.0
     - 29.9
     - 1.093
   * - ss_cold
     - 29.8
     - 22.8
     - 0.835
   * - ff_hot
     - 48.6
     - 37.3
     - 1.362
   * - ss_cold, 10 mismatch samples
     - 28.8 to 32.6
     - 21.8 to 24.9
     - 0.804 to 0.912
   * - ss, -40 C, 1.98 V
     - 29.3
     - 22.5
     - 0.823
   * - ff, 85 C, 1.62 V
     - 49.6
     - 38.0
     - 1.392
   * - ss, 85 C, 1.62 V
     - 42.8
     - 32.8
     - 1.200
   * - ff, 85 C, 1.98 V, res and cap high
     - 43.0
     - 33.0
     - 1.206
   * - ss, -40 C, 1.62 V, res and cap low
     - 33.0
     - 25.2
     - 0.924
   * - ff, -40 C, 1.62 V
     - 34.1
     - 26.1
     - 0.957
   * - ff, -40 C, 1.98 V
     - 33.0
     - 25.3
     - 0.925

The mismatch run is ``signoff sim signoff/ossad.toml span --corner ss_cold
--samples 10`` and the crossings are ``signoff sim benches/crossings.toml
span --corner C``. The reach holds 20 mV each side with at least 9% to spare.
The cost is the LSB, 13% larger at every corner, whose half at ff_hot
(0.68 mV) enters the residual budget of section 9; the residual offset
before and after is given there.

13. Reference, switches and comparator drawn
============================================

The reference, the four switches and the comparator were resized for
enclosed gates from the ring table (section 2) and drawn, one layout file
each (layout/ossad_bias.py, ossad_calsw.py and ossad_latch.py). LVS matches
on the five cells and DRC is clean but for poly.11 (``signoff run
signoff/ossad_core.toml`` of the CI run of 2026-12-24 ending 17:09 UTC,
before R36). The figures before
are the sources before this change, where these blocks were schematics with
rectangular NMOS and estimated wire loads; those after are the extracted
cells. Each block's own rows are in signoff/ossad_core.toml and were run on
the extracted cell alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Runs
   * - Reference start-up to 5% of its final currents (us, tt / ss_cold /
       ff_hot)
     - 0.19 / 0.26 / 0.15 in the whole circuit
     - 0.43 / 0.59 / 0.32 alone; 0.42 / 0.59 / 0.32 in the whole circuit
     - Before: bias_startup row of the CI run of 2026-12-24 03:30 UTC.
       After: bias_start row of signoff/ossad_core.toml and bias_startup row
       of signoff/ossad.toml, CI run of 2026-12-24 ending 17:09 UTC.
   * - Reference current into the op-amp's IOPA (uA, tt / ss_cold / ff_hot)
     - 10.37 at tt (headroom bench, schematic, ``make review`` before this
       change)
     - 10.63 / 7.30 / 14.91 (bench of the reference alone, extracted)
     - benches/bias.sp, ``signoff sim signoff/ossad_core.toml bias
       --corner C``; the extracted cell is within 0.5% of its schematic.
   * - S1 and S3 on-resistance (ohm, VIN 0.2 / 0.4 / 0.6 V)
     - at 0.6 V only: 313 tt, 698 ss_cold, 277 ff_hot (one W 5 rectangle,
       schematic)
     - tt 134 / 168 / 248, ss_cold 146 / 223 / 636, ff_hot 124 / 143 / 177
     - benches/calsw.sp. Before: ``signoff sim signoff/ossad_core.toml calsw
       --schematic`` on the old schematic. After: switch_on_resistance row.
   * - Comparator offset, worst of 10 samples (mV, tt / ss_cold / ff_hot)
     - 1.50 / 1.90 / 2.90
     - 1.70 / 2.10 / 2.10
     - benches/latch.sp with 10 samples. Before: ``signoff sim
       signoff/ossad_core.toml latch --schematic --samples 10`` on the sources
       before this change. After: latch_offset row.
   * - Comparator decision time (ns, tt / ss_cold / ff_hot, slowest sample)
     - 1.7 / 5.9 / 1.0
     - 4.6 / 14.1 / 2.9
     - The same runs; the budget is the 50 ns from strobe to register
       (OSSAD architecture, section 3).
   * - Comparator kick on its input through 700 ohm and 2 pF (mV, tt /
       ss_cold / ff_hot, largest)
     - 0.22 / 0.07 / 0.41
     - 1.10 / 0.42 / 2.01
     - The same runs.
   * - Areas (um2): reference, switches, comparator
     - about 930, 100 and 2,850 (estimates)
     - 2,589, 85 and 5,568 (drawn)
     - area figures of signoff/ossad_core.toml.

The latch bench's offset is the mean of the differential input at the last
strobe before Q flips on an upward and a downward ramp. As a circuit of known
answer, the extracted tt deck of one mismatch sample was copied and run by
plain ngspice with and without a 2.000 mV source in series with the
comparator's INP pin: the bench read 0.10 and 2.10 mV, the inserted offset
exactly, within its 0.2 mV ramp step. (signoff's run of that sample read
-1.30 mV; the hand-run copy's mismatch draw differs from it for a reason
that was not traced, which does not touch the difference.)

The whole circuit with every analog block extracted, against the CI run
before this change (2026-12-24, 03:30 UTC), is below; the figures after are
from the CI run of 2026-12-24 ending 17:09 UTC, before the start-up fix of
R36, which moved only bias_startup (0.58 us at ss_cold) and active_current
(255.4 uA) among them in the CI run of the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - settle (ns, least / typical / greatest)
     - 84.4 / 115.0 / 160.3
     - 84.5 / 114.5 / 160.5
   * - wake (us, greatest)
     - 3.93
     - 3.93
   * - residual_offset (mV, greatest of 30 samples)
     - 0.917
     - 0.679
   * - residual_offset_tid (mV, greatest of 10 samples at tt)
     - 0.673
     - 0.613
   * - function (mV, greatest)
     - 0.455
     - 0.468
   * - phase_margin (deg, least)
     - 64.7
     - 65.1
   * - bias_startup (us, greatest)
     - 0.26
     - 0.59
   * - active_current (uA)
     - 250.3
     - 255.3
   * - powerdown_current (uA)
     - 0.018
     - 0.022
   * - noise_200 (uV rms, greatest)
     - 312
     - 193

Every row is met. Settling, wake and function moved by 3% or less, the
residual offset fell and the noise fell by 38%. The reference's start-up is
slower, because its op-amp branch is filtered for noise (failure 33), and
stays under 0.6 us, well inside the 0.95 us that WAKE of 11 cycles assumes,
at every corner and crossing (R34); the wake row did not move. The active
current rose by 5 uA with the reference's new sink branch, and the
power-down current by 4 nA at ff_hot; the cause of the latter was not
traced. Both are far inside their limits. The on-resistance of S1
and S3 fell at every corner, because each now holds four rings of Magic's
W 1.72 um (6.9 um in all) in place of 5 um; their gate area, and with it the
channel charge, grew from 0.75 to 1.03 um2 each. S1 and S3 are equal and
drawn in matched rows, so their charge cancels across INP and INN to first
order; no bench measures the channel charge alone, and the whole circuit's
residual offset is the figure that carries it. The comparator's worst offset
over 10 samples rose by 0.2 mV at tt and ss_cold and fell by 0.8 mV at
ff_hot, where the cross-coupled NMOS ring was chosen for it (failure 37);
over the 30 samples of ``make review`` its sigma fell from 1.60, 1.27 and
2.33 mV to 1.09, 1.07 and 1.14 mV (R17), which the residual budget takes
(section 9). Its drawn wiring slowed its decisions
about twofold and raised its kick on the input fourfold: the extracted cell
couples INP to DA by 4.8 fF and INN to DB by 5.2 fF, and the StrongARM's
swing on DA and DB reaches the inputs through them. The bench's offset
includes the kick, since its inputs sit behind the same 700 ohm and 2 pF,
and the next RESET clears what is left of it (R33). The slowest decision,
14.1 ns at ss_cold, is within the 50 ns budget. The comparator is larger than estimated,
mostly from its 2 x 128 um poly loads and the eight 16/2 um preamp units; it
was drawn for matching, not area.

Magic's W of a ring is above the field solution's (section 2), by 92% for
the reference's L 2 rings. With every reference NMOS at its field-solution W
the bench of the reference alone gave 12.68 uA into IOPA at tt, 20% above
the extracted cell's, because the beta multiplier's current goes as the
inverse of its NMOS's W/L. The whole circuit's rows were not run with that
current; it is an uncertainty of the drawn reference on silicon.

14. Runs not done yet
=====================

The published enclosed-gate model was not read (R19). Antenna and density
rules were not run on the drawn cells, which signoff notes. The switches'
channel charge was not measured alone (section 13). ``make yield`` was not
run again with the drawn blocks: doc/yield.rst draws the latch offset from
the schematic comparator's sigma (2.33 mV at ff_hot, against 1.14 mV drawn)
and its model fit predates the redrawn reference.
The trim reach over mismatch was run at ss_cold only, not at the crossings,
and the transistor residual offset of each corner before the diode change
was not kept (section 9). The pixel source sweep (datasheet, operating
conditions) was run before the diode change and at ss_cold and ff_hot only.

15. Near-supply variant, first cut
==================================

The plan of the near-supply variant (ossad_folded) was reviewed before its
design, and the five faults found are given below with the fix taken and
the run that covers each. Every figure is on the schematic of the variant's
blocks (none is drawn yet), from ``signoff run signoff/ossad_folded.toml``
in the run that the README's section 6 names, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - Standard PMOS switches barely conduct at 1.0 V when slow and cold,
       with the gate at VSSA and the n-well at VDDA (about 152 to
       350 kohm for 5 um at ss, -40 C).
     - high
     - S1 and S3 are five pfet_01v8_lvt of W 5, L 0.35 each, S2 and S4
       one, sized at 1.0 V, ss, -40 C, 1.98 V.
     - Row switch_on_resistance (calsw bench, every corner, 1.0, 1.2 and
       1.4 V, VDDA 1.62 and 1.98 V): worst 689.7 ohm at ss_cold, 1.98 V,
       1.0 V in (limit 1 kohm); 587.4 ohm at 1.62 V there. The time
       constant with 10 pF for a 10 mV step gives 662.7 and 568.8 ohm
       there (calsw_rc bench, ``signoff sim signoff/ossad_folded.toml
       calsw_rc --corner ss_cold --at vdd=1.62,1.98 --at vin=1.0``). At
       ss_cold the step (1.0 to 1.4 V and back) settles in 93.8 ns and
       the loop at 1.0 V keeps 76.9 degrees of phase margin.
   * - V2
     - A PMOS-input StrongARM behind an NMOS preamp at 1.2 V common mode
       decides in 0.4 to 5 us at ss_cold, so the search keeps wrong bits;
       a tt-only run passes.
     - high
     - NMOS enclosed-gate preamp with poly loads that hold the StrongARM's
       inputs near VDDA - 0.3 V, NMOS-input StrongARM; VOUT above VCAL
       gives CMP = 1.
     - Row latch_resolve (latch bench, every corner at VDDA 1.62 and
       1.98 V): 1.31 ns at ss_cold, 1.62 V, and 1.078 ns at ff, 85 C,
       1.62 V, against 50 ns. The sign was read from the bench's ramp: Q is
       high at the top of the ramp, where INP is above INN. The wake bench
       trims and meets function at every corner, which needs that sign.
   * - V3
     - A weak-inversion NMOS pair reaches gm/Id 27 at ss_cold and cuts the
       shared DAC's reach to about 18 mV.
     - high
     - Pair of two rings a side of a 1, L 2.5 (W/L 11.5 a side), gm/Id
       19.9 at ss_cold (op-amp deck of the first try, failure 39).
     - Row trim_span (span bench): 23.9 mV at ss_cold, 31.7 mV at tt,
       40.3 mV at ff_hot. Offset before trim over 10 samples a corner:
       -2.77 to +3.39 mV, sigma 2.01 mV at ss_cold against the plan's 3 mV
       budget; residual offset 0.80 mV worst (CI run of 2026-12-25). The
       variant's first run, before the shared reference gained two start-up
       rings (R36), drew other samples (-6.31 to +2.25 mV, sigma 2.91 mV);
       why the draws moved was not traced.
   * - V4
     - Folding sources under the tail let a 0.4 V step cut a PMOS cascode
       off, adding recovery time and overshoot near the 300 ns limit at
       ss_cold.
     - medium
     - Folding sources of 60 uA, 1.5 times the 40 uA tail; 1.25 times
       still cut a cascode off for about 14 ns (failure 43).
     - Fold bench (the step's circuit with the folding nodes printed),
       stretch row fold_recovery: at ss_cold the folding nodes fall to
       1.171 V at least, the least cascode current is 2.34 uA, and they
       are back within 5 mV 66.3 ns after the step
       (``signoff sim signoff/ossad_folded.toml fold --corner ss_cold``);
       45.3 ns at tt and 32.5 ns at ff_hot, with 8.55 and 17.9 uA of
       least cascode current. Settle 93.8 ns at ss_cold.
   * - V5
     - A second configuration of the base's size would take CI to about
       50 to 55 minutes, and a configuration that includes the lock in
       ../shared fails in a clone.
     - medium
     - signoff/ossad_folded.limits.toml is copied unchanged from the lock,
       and the supply bench runs 4.36 us with KLU, bypass and 10 ns steps
       (failure 30).
     - The folded supply bench took 211 s alone
       (``signoff sim signoff/ossad_folded.toml supply --corner tt``), and
       the whole folded configuration 8.5 minutes; CI's wall time with
       both configurations is in the README's section 5.

Not run on the variant yet: the headroom bench, the crossing benches, the
loop at codes 0 and 63 (where the plan says the DAC's differential current
approaches the cascode branch's), the pixel source sweep, mismatch of the
loop, and any drawn block or model fit.
