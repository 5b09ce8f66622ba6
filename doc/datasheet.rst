======================================================
OSSAD: duty-cycled self-trimming buffer for SKY130
======================================================

1. Description
==============

OSSAD is a unity-gain buffer between an off-chip 3T active-pixel imager and
the SAR ADC of a SKY130 microcontroller. It sleeps at a few tens of
nanoamperes, wakes on EN, trims its own input offset with a 6-bit current DAC
whose code a successive-approximation search finds in about 3.9 us, and then
drives the pixel's reset and signal levels (0.2 to 0.6 V) into the ADC's
2 pF sampling capacitor behind a 500 ohm switch. Its five analog blocks (the
op-amp, the trim DAC, the reference, the switches and the comparator) are
drawn. Every NMOS there is an enclosed gate in a p+ guard ring, and the trim
is found again at every wake-up, so total-dose threshold shift is calibrated
out rather than designed around.

The buffer is a two-stage Miller op-amp with a pfet_01v8_lvt input pair and
an enclosed-gate NMOS common-source output stage. The DAC steers PMOS unit
currents between the two sides of the first-stage load. A PMOS preamp ahead
of a StrongARM latch reads the sign of the output during the search, and
four NMOS switches set the op-amp's inputs for each phase. The logic is
synthesisable SystemVerilog on sky130_fd_sc_hd cells. The loop, measured by
double injection between OUT and the feedback switch, keeps at least 60
degrees of phase margin and 10 dB of gain margin at every corner and input
level, so the output does not ring on the sampling capacitor.

2. Pins
=======

The IP has the pins below. The logic nets between the calibration logic and
the analog blocks are internal.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDDA, VSSA
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - as VDDA
     - logic supply and ground
   * - VIN
     - input
     - 0.2 to 0.6 V
     - pixel level, through the imager's output impedance; in TRACK it
       loads the pixel with 0.63 to 0.78 pF below 100 kHz and over a 0.4 V
       step, and 0.93 to 1.01 pF at 10 MHz (VIN capacitance bench, section 9)
   * - VCAL
     - input
     - 0.4 V
     - calibration reference, decoupled off chip
   * - VOUT
     - output
     - 0.2 to 0.6 V
     - to the ADC's sampling switch; high impedance in power-down
   * - EN
     - input
     - logic
     - 1 wakes and calibrates, 0 powers down at once; must be 0 while VDDD ramps
   * - CLK
     - input
     - 10 MHz
     - needed while EN is 1
   * - TRIM[5:0]
     - output
     - logic
     - code of the last search; 0 in power-down and until the first search of a wake-up ends
   * - READY
     - output
     - logic
     - 1 once trimmed and tracking

3. Operating conditions
=======================

Every row of section 5 holds over the conditions below, which the sign-off
corners bound.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply (VDDA = VDDD)
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Corners
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ff_cold_rchigh (ff, 1.98 V, -40 C, high R and C)
   * - Source
     - 1 kohm and 3 pF (pixel), 1 kohm with 100 nF (VCAL)
   * - Pixel source resistance
     - up to 10 kohm with 3 pF
   * - Load
     - 500 ohm (res_high_po) and 2 pF (MIM)
   * - Clock
     - 10 MHz, from kit inverters with real edges

The benches drive VIN through 1 kohm, with which the 0.4 V step settles in
160 ns at ss_cold and 163.5 ns at ff_cold_rchigh. A pixel of up to 10.1 kohm
with its 3 pF still settles within 0.4 mV in 300 ns at ss_cold (299.5 ns, against
302.5 ns at 10.2 kohm), and ff_hot settles in 265 ns at 11.9 kohm. These
figures come from ``make source-sweep`` (doc/source_resistance.txt), a sweep
of a copy of the step bench on the extracted core. It was run with the DAC's
earlier 68-unit diode and before the reference, switches and comparator
were drawn; since then the step at 1 kohm and ss_cold has moved from 159.0 to
160.5 ns (settle row of section 5), which lowers the limit by under 0.1 kohm.
The sweep was not run at ff_cold_rchigh, where the step at 1 kohm is 3 ns
slower than at ss_cold, so the 10 kohm figure is not shown for that corner.

4. Operation
============

EN passes through a two-flip-flop synchroniser that EN = 0 clears at once,
so every analog block powers down without waiting for CLK. The rest of the
state is cleared while the synchronised EN is 0, which lasts at least two
CLK edges of every wake-up. Switches change on rising CLK edges. The latch is
strobed on the falling edge in the middle of the last INTEGRATE cycle, 50 ns
from any switch edge, and its result is registered on the next rising edge.

The phases of a wake-up are listed below, with the rising CLK edge (counted
from EN rising) at which each begins.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Begins at edge
     - Inputs of the op-amp
     - Half cell
   * - OFF
     - while EN = 0
     - 
     - all switches open, bias off
     - off
   * - WAKE
     - 11
     - 2
     - INP at VCAL, INN at VOUT
     - on
   * - RESET, bits 5 to 0
     - 1 each
     - 13, 17, 21, 25, 29, 33
     - INP at VCAL, INN at VOUT (trial code applied)
     - on
   * - INTEGRATE, bits 5 to 0
     - 3 each
     - 14, 18, 22, 26, 30, 34
     - both at VCAL, loop open
     - on
   * - TRACK
     - until EN = 0
     - 37 (READY at 40)
     - INP at VIN, INN at VOUT
     - off

The half cell subtracts half an LSB from every trial and is off in TRACK, so
the search rounds to the nearest code. Every RESET is one cycle, which
settles VOUT to VCAL plus the trial offset at every corner. READY rises on the
40th rising CLK edge after EN, 3.9 to 4.0 us after EN, and the wake row of section 5 measures the time
from EN to a settled output.

5. Characteristics
==================

Every row of the specification is listed below with its limit and its least,
typical (median at tt) and greatest figure over the corners, mismatch samples
and input levels that the row is run at. The extracted core is the five
analog blocks (op-amp, trim DAC, reference, switches and comparator)
extracted by Magic with capacitance, with the interface cells as the kit's
standard-cell schematics. Residual and offset rows are 10 fixed-seed mismatch
samples at each of tt, ss_cold and ff_hot; the stretch rows gate nothing.

.. include:: characteristics.rst

The DRC of the drawn cells (the kit's poly.11 against enclosed gates) stands
on signoff/pending with its reason, which the README repeats. The rows
phase_margin_60, gain_margin_10, dc_gain_69 and noise_200 are the design's
own stretch rows, all measured by double injection or on the extracted core.

6. Curves
=========

The step response at tt, on the extracted core and on the model fitted at
the same corner, was plotted by ``make plots`` from the model bench's run at
tt in the sign-off run of section 5. The lower plot is the error from the
final value, with the +-0.4 mV band.

.. image:: step_tt.png

The loop gain at tt and at ff_hot, measured by double injection with the
loop broken between OUT and S3, and the model's fit from 100 kHz to twice the
unity-gain frequency, come from the same run. The dashed line marks unity
gain, where the phase margin is read, and the dotted line the -180 degree
crossing, where the gain margin is read. Above about 100 MHz the loop gain
levels out near gm1 Rz / 2, 35 to 40 dB under unity, which the model does not
carry and the step does not reach.

.. image:: loop_tt.png

.. image:: loop_ff_hot.png

The wake-up at tt (wake bench of the same sign-off run, plotted by
``make plots``) shows the sampling capacitor against VIN, the DAC code during
the search, and READY.

.. image:: wake_tt.png

7. Model
========

model/ossad_buffer.va is compiled by OpenVAF (``make model``) and reads like
its equations: a tanh-limited first stage integrated at the gain-bandwidth
with a dominant pole at gbw/a0, a non-dominant pole pair (f2, q2) for the
phase margin, output clamps, the input offset and the trim with a weight error
for each bit, the half cell, the latch as a track-and-hold of VOUT - VCAL, and
the four switches as smooth conductances of their control voltages. It is
continuous-time only. The model bench fits it to the extracted core at each
corner: the loop bench's loop gain gives a0, gbw, f2 and q2, the slew bench's
20 to 60% slopes give the slew rates (on the model's own slew run), and the
trim bench's operating points at codes 0, 2^k and 63 give the LSB, the bit
weights and the offset. The table below is what the model bench printed in
the sign-off run of section 5.

.. include:: model_parameters.rst

The bit weight errors are systematic: the offset against code is not exactly
linear, because the load's transconductance changes with the current that the
DAC steers.

8. Trim yield
=============

``make yield`` calibrates the model with the logic in d_cosim over 10,000
seeded mismatch draws at each corner, with the op-amp offset, the DAC's bit
weights and the half cell drawn from the kit's matching constants and the
latch offset from the latch bench's sigma over 30 mismatch samples at the
corner. The summary below is from the run of 2026-12-24 recorded in
doc/yield.rst, which also gives the constants, the worst draws and every
failure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draws
     - Yield at 1.5 mV
     - Worst residual
     - Mean
     - Sigma
   * - tt
     - 10,000
     - 100%
     - 1.000 mV
     - 0.327 mV
     - 0.184 mV
   * - ss_cold
     - 10,000
     - 100%
     - 1.011 mV
     - 0.266 mV
     - 0.151 mV
   * - ff_hot
     - 10,000
     - 100%
     - 1.191 mV
     - 0.394 mV
     - 0.225 mV

The worst draws carry latch offsets of 2.9 to 8.1 mV, which the pre-gain of
11 to 18 reduces to under 0.5 mV. The pedestal keeps almost every search off
the DAC's MSB step (codes 33 to 37 are found in the worst draws), so the run
says little about that step's DNL. The DAC's 60-unit diode raised the LSB by
13% at every corner, and with it the worst draw at ff_hot from 1.011 mV (run of
2026-12-23, 68-unit diode) to 1.191 mV. The run predates the drawn reference,
switches and comparator and was not repeated: it draws the latch offset from
the schematic comparator's sigma (2.33 mV at ff_hot, against 1.14 mV for the
drawn one in ``make review``), and its model was fitted to the core before
the reference was redrawn.

.. image:: yield.png

9. Noise and input capacitance
==============================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figures below are estimates from a .noise analysis in
TRACK at code 32 on the extracted core (``signoff sim signoff/ossad.toml noise
--corner C --at vin=0.4`` in ``make review`` of 2026-12-24, ending 06:19 UTC). The band is the
range that holds the middle half of the output noise power.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input-referred density at 1 MHz (nV/rtHz)
     - 22.3
     - 19.7
     - 23.7
   * - Output noise on the sampling capacitor, 10 Hz to 1 GHz (uV rms)
     - 158
     - 125
     - 193
   * - Band of the middle half of the power (MHz)
     - 11.3 to 34.4
     - 9.2 to 29.5
     - 13.6 to 39.3

The output noise is the op-amp's thermal noise integrated over the
closed-loop bandwidth, plus the sampling network's kT/C (45 uV rms). It meets
the design's 200 uV rms aim (noise_200) at every corner. The bench ranks
every device's share of the output noise power: the op-amp's devices take 84
to 86% of it (its PMOS mirror and output source, the first-stage load and
the CS stage lead, the pair about 6%), the reference 8 to 10%, the bench's
own 1 kohm pixel source 4 to 5%, and the DAC and switches about 1.5%
(design review record, section 7). Before the reference was filtered
(design review record, R35) it set two thirds of the power, and the output
noise was 219 to 312 uV rms.

During the search the latch decides on VOUT - VCAL after 250 ns of
integration. Taking the same input density over the noise bandwidth of a
250 ns integrator (2 MHz) gives about 34 uV rms at the op-amp's input, under
5% of the smallest LSB (0.83 mV at ss_cold). The latch's own noise, divided
by the pre-gain, was not simulated.

VIN's capacitance in TRACK is given below (benches/vincap.sp, VIN driven by an
ideal source at 0.4 V, extracted core, same run). Below crossover the loop
bootstraps the pair's gate, so the pixel mostly sees S1 and INP's wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Small-signal at 100 kHz (pF)
     - 0.68
     - 0.75
     - 0.63
   * - Small-signal at 10 MHz (pF)
     - 0.99
     - 1.01
     - 0.93
   * - Charge over a 0.2 to 0.6 V step, over 0.4 V, up and down (pF)
     - 0.68, 0.70
     - 0.75, 0.78
     - 0.64, 0.64

10. Total dose
==============

Every NMOS of the five analog cells (op-amp, trim DAC, reference, switches
and latch) is a square enclosed gate with its drain inside, in a p+ guard ring
at VSSA, so edge leakage under field oxide has no path from drain to source
and none to a neighbouring n+ region. Their W and L in the schematics are
those that Magic extracts from the rings (doc/rings.txt), so LVS matches.
tests/test_enclosed_gates.py checks every NMOS gate of the five GDS files and
catches a planted rectangular gate, a ring outside every p+ ring and a ring
without a drain.

The NMOS that remain rectangular are those of the kit's standard cells: the
calibration logic (ossad_cal) and the interface cells of ossad_top, which
buffer EN, STROBE and CMP, gate and drive S1 to S4, and invert the DAC bits.
After dose their leakage adds to the VDDD current and lowers their logic
thresholds, but each output is held by its PMOS or NMOS partner to a rail, so
the switch gates and DAC bits keep full levels. The powerdown_current row
covers VDDA only, and VDDD's current after dose was not simulated.

Threshold shift in the analog cells is calibrated out by the search at every
wake-up. The residual_offset_tid row lowers every NMOS threshold of the
buffer by 60 mV (delvto on the extracted analog cells and the kit cells
alike, 167 devices, each counted as shifted) and repeats the offset run. It
also prints the start-up node SU, which stays at 10.2 to 12.5 mV over the
10 samples at tt, so the start-up branch stays off. Its figures are in section 5.

11. Area
========

The five analog blocks are drawn and take the areas below, the figures
CELL.area_um2 of ``signoff run signoff/ossad_core.toml``. The logic's area is
the die of the stock OpenROAD flow's run (flow bench). The top, its interface
cells and its wiring are not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - ossad_opamp
     - 15,216
     - drawn (ossad_opamp.area_um2 of signoff run signoff/ossad_core.toml)
   * - ossad_trimdac
     - 1,993
     - drawn (ossad_trimdac.area_um2 of the same run)
   * - ossad_bias
     - 2,589
     - drawn (ossad_bias.area_um2 of the same run)
   * - ossad_latch
     - 5,568
     - drawn (ossad_latch.area_um2 of the same run)
   * - ossad_calsw
     - 85
     - drawn (ossad_calsw.area_um2 of the same run)
   * - ossad_cal (logic)
     - 6,209
     - routed die at 39% utilisation (flow bench, 2026-12-23)
   * - Total
     - 31,660
     - before top-level wiring

The reference, comparator and switches had been estimated at about 930,
2,850 and 100 um2; the reference grew with its L 2 rings and its 1.15 pF
filter MIM, and the comparator with its poly loads and matched preamp rows.

.. image:: ossad_opamp.png

.. image:: ossad_trimdac.png

.. image:: ossad_bias.png

.. image:: ossad_calsw.png

.. image:: ossad_latch.png
