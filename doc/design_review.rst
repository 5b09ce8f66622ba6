==========================
OSSAD design review record
==========================

1. Findings and their coverage
==============================

The plan was reviewed before design work. Each finding below states the
failing case, its severity, the fix taken into the design and the test or run
that covers it. Figures are on the schematic and name the command that made
them. Runs not done yet are marked "not run".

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
     - ``make review`` (headroom bench): pair Vsd at 0.2 V is 357 mV at
       ff_hot against a saturation voltage of 103 mV, and the tail's Vsd at
       0.6 V is 288 mV at ss_cold against 89 mV (figures in section 2).
       Loop gain at 0.2 V and ff_hot is 66.4 dB (``signoff run``).
   * - R2
     - The CS stage sized at tt is in triode at VOUT = 0.2 V with the ff_hot
       current, and the second stage's gain is lost.
     - high
     - CS stage W/L 400 at 80 uA (70 mV saturation voltage at ff_hot).
     - Loop bench gain_db at vin 0.2, ff_hot: 66.4 dB (``signoff run``).
       The headroom bench prints the CS saturation voltage at each corner.
   * - R3
     - A half cell added with the code makes the search return
       floor(x - 1/2), up to 1.45 LSB of error.
     - high
     - The half cell adds one unit to LD2 during the search (half an LSB
       against every trial) and is dumped to VSSA in TRACK.
     - ``tests/test_logic.py::test_search_rounds_to_nearest_code``
       (x = n + 0.45 and n + 0.55, both signs, end codes). Residual offset
       rows in ``signoff run``.
   * - R4
     - The span follows 1/(gm/Id) of the pair and moves 1.6 times over
       the corners.
     - medium
     - Span set at ss_cold (diode of 68 units), quantisation budgeted at the
       ff_hot LSB, three-cycle INTEGRATE.
     - ``signoff sim signoff/ossad.toml span --corner C``: codes 0 and 63
       give +26.7/-28.2 mV at tt, +22.6/-24.0 mV at ss_cold and
       +30.5/-32.1 mV at ff_hot (LSB 0.87, 0.74 and 0.99 mV).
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
     - ``tests/test_logic.py::test_strobe_and_switch_edges``.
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
       synchronously, TRIM held.
     - ``tests/test_logic.py``: test_powerup_outputs_are_zero_without_clock,
       test_en_falling_in_every_phase, test_runt_en_pulses. The Icarus
       reset test of the logic bench is not built yet (pending).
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
     - Loop broken between OUT and S3 by a series injection source.
     - loop bench (phase_margin row): 58.7 to 72.3 degrees.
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

2. Operating point at the input range ends
==========================================

The lines below were printed by ``make review`` on the schematic: the
headroom bench (op-amp in TRACK at code 32, voltages in mV, currents in uA),
the span bench and the latch block bench, at each corner.

.. include:: review.txt
   :literal:

3. Runs not done yet
====================

The crossing runs outside the three corners (slow and cold, fast and hot at
low supply, passives against transistors) have not been run. The Icarus reset
test, the model bench and the flow are not built, and are listed in
signoff/pending.
