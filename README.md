# OSSAD

OSSAD is a duty-cycled unity-gain buffer on SKY130 between an off-chip 3T
active-pixel imager and the SAR ADC of a microcontroller. It sleeps at
under 30 nA, wakes on EN, trims its own input offset with a 6-bit current DAC whose
code a successive-approximation search in SystemVerilog finds, and then drives
the pixel's reset and signal levels (0.2 to 0.6 V) into a 2 pF sampling
capacitor behind 500 ohm. Every analog block is drawn: the op-amp and trim
DAC (the core), the reference, the input and calibration switches and the
comparator. Every NMOS there is an enclosed gate (a square ring with its
drain inside) in a p+ guard ring, and the trim is found again at every
wake-up, so total-dose threshold shift is calibrated out. The logic and the
interface cells are the kit's standard cells, whose NMOS are rectangular.

## 1 Block diagram

```
 VIN ──S1──┐                                   ┌────────────────────┬──► VOUT ── 500 Ω ── 2 pF
 VCAL ─S2──┴─ INP ─┐   ┌────────────────┐      │                    │
                   ├──►│ ossad_opamp    ├──────┘                    ▼
 VCAL ─S4──┬─ INN ─┘   │ PMOS-lvt pair  │                     ┌─────────────┐
 VOUT ─S3──┘           │ Miller, CS out │◄── LD1, LD2 ────────│ossad_trimdac│◄── B[5:0], HALF
                       └───────▲────────┘                     └──────▲──────┘
   ossad_calsw (S1..S4)        │ IOPA         ossad_bias ────────────┘ IDAC
                                                │ (beta multiplier, start-up, EN)
 VOUT, VCAL ──► ossad_latch (preamp, StrongARM) ──► CMP ──► ossad_cal (CLK 10 MHz)
                                                             ──► switches, B, HALF, STROBE, READY, TRIM[5:0]
```

The sources are laid out as follows.

| Path | Content |
|---|---|
| spice/ | one subcircuit a block: ossad_opamp, ossad_bias, ossad_trimdac, ossad_calsw, ossad_latch, and ossad_top with its kit interface cells; the near-supply variant's ossad_opamp_folded, ossad_calsw_pmos, ossad_latch_nmos and ossad_top_folded (section 6) |
| rtl/ | ossad_cal.sv (sequencer and SAR search) and its d_cosim wrapper |
| model/ | ossad_buffer.va (Verilog-A model of the buffer), ossad_top.spice (the model with the transistor top's ports), typical.spice (tt parameters for the logic bench) |
| benches/ | plain ngspice decks, one a bench; variant.inc names the top, levels and VCAL that they use; benches/logic/ holds the logic bench's deck, co-simulation top, monitor and Icarus reset test; benches/folded/ serves the near-supply variant (section 6) |
| layout/ | klayout.db drawing of the analog blocks: ossad_core.py (op-amp cell, and the GDS of the op-amp and DAC), trimdac.py (DAC cell), ossad_bias.py, ossad_calsw.py and ossad_latch.py (one GDS each), enclosed.py (enclosed NMOS rings, guard rings, NMOS groups), pmos.py (finger rows, mirrors, MIM, poly resistor), drawing.py (layers), picture.py (cell pictures) |
| flow/ | design configuration and SDC of the logic for the stock OpenROAD flow |
| python/ossad_meas/ | measurements that the decks cannot make, and the command benches tid, model, logic and flow |
| scripts/ | netlist writer for the synthesised logic, ring table, datasheet tables, trim yield, pixel source sweep |
| signoff/ | sign-off configurations (ossad, ossad_core, and ossad_folded for the near-supply variant), locked rows, pending list |
| doc/ | datasheet, trim yield record, design review record, design failures, ring and crossing tables, review figures, plots and cell pictures |

## 2 Results

The five analog blocks are simulated from their layouts, extracted by Magic
with capacitance (the op-amp by `make extract`, with the MIM's cap plane
between its metals so that the plates are not counted twice; the reference,
DAC, switches and comparator by signoff's own extraction); the interface
cells and, in the supply bench, the logic are the kit's standard-cell
schematics. That mix is called the extracted core below. Every figure was made by
`signoff run signoff/ossad.toml` or `signoff run signoff/ossad_core.toml` on
these sources in the clean-clone CI run of section 5 (2026-12-25):
signoff/ossad.toml ended SIGNOFF PASS, and signoff/ossad_core.toml SIGNOFF
OPEN with only its poly.11 item open (section 4). Offset rows are the worst of 10 fixed-seed
mismatch samples at each of the first three corners. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C), and ff_cold_rchigh (ff, 1.98 V,
-40 C, res and cap high), a corner of the design's own in both
configurations, where the reference's start-up current is greatest against
its core's; the offset rows and the rows stated at tt or ff_hot alone do not
run there. The datasheet, doc/datasheet.rst,
gives the least, typical and greatest figure of every row.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| settle | step.settle_ns | at most 300 ns | 163.5 ns | ff_cold_rchigh | extracted core |
| wake | wake.wake_us | at most 5 us | 3.93 us | tt | extracted core |
| residual_offset | offset.residual_mv | at most 1.5 mV | 0.68 mV | ff_hot sample 2 | extracted core |
| phase_margin | loop.pm_deg | at least 55 deg | 65.1 deg | ff_hot, 0.6 V | extracted core, double injection |
| dc_gain | loop.gain_db | at least 66 dB | 70.4 dB | ff_hot, 0.2 V | extracted core |
| active_current | supply.active_ua | at most 400 uA | 255.4 uA | tt | extracted core, logic as kit-cell transistors |
| powerdown_current | powerdown.pd_ua | at most 1 uA | 0.022 uA | ff_hot | extracted core |
| function_tt | wake.error_mv | at most 1.9 mV | 0.41 mV | tt | extracted core |
| function | wake.error_mv | at most 1.9 mV | 0.47 mV | ff_hot | extracted core |
| bias_startup | startup.start_us | at most 1 us | 0.58 us | ss_cold | extracted core |
| model_agreement | model.settle_error_pct | at most 20% | 5.2% | ss_cold | model against extracted core |
| model_phase_margin (own) | model_loop.pm_model_deg | at least 55 deg | 65.9 deg | ff_hot | model fitted to the extracted core |
| logic_bench | logic.failures | at most 0 | 0 | tt | model, logic in Icarus |
| logic_reset | logic.unknowns | at most 0 | 0 | tt | logic in Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 7.73 ns | slow corner | routed logic |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.154 ns | fast corner | routed logic |
| flow_violations | flow.violations | at most 0 | 0 | | routed logic |
| opamp_gain | opamp.gain_db | at least 66 dB | 70.5 dB | ff_hot, 0.2 V | extracted op-amp |
| trim_span | span.span_mv | at least 20 mV | 22.9 mV | ss_cold | extracted DAC |
| bias_start (own) | bias.start_us | at most 1 us | 0.59 us | ss_cold | extracted reference alone |
| bias_startup_off (own) | bias.su_mv | at most 100 mV | 22.5 mV | ff_cold_rchigh | extracted reference alone |
| switch_on_resistance (own) | calsw.ron_ohm | at most 1 kohm | 636 ohm | ss_cold, 0.6 V | extracted switches alone |
| latch_offset (own) | latch.offset_abs_mv | at most 4.5 mV | 2.10 mV | ff_hot sample 1 | extracted comparator alone, 10 samples a corner |
| pretrim_offset (stretch) | offset.pretrim_mv | none | -1.35 to +0.86 mV | all corners | extracted core |
| residual_offset_tid (stretch) | tid.residual_mv | at most 1.5 mV | 0.61 mV | tt sample 10 | extracted core |
| settle_200 (stretch) | step.settle_ns | at most 200 ns | 163.5 ns | ff_cold_rchigh | extracted core |
| phase_margin_60 (stretch, own) | loop.pm_deg | at least 60 deg | 65.1 deg | ff_hot, 0.6 V | extracted core, double injection |
| gain_margin_10 (stretch, own) | loop.gm_db | at least 10 dB | 11.6 dB | ff_hot, 0.6 V | extracted core, double injection |
| dc_gain_69 (stretch, own) | loop.gain_db | at least 69 dB | 70.4 dB | ff_hot, 0.2 V | extracted core |
| noise_200 (stretch, own) | noise.noise_uv | at most 200 uV | 193 uV | ff_hot | extracted core, .noise in TRACK |

The DAC carries a deliberate pedestal of eight units on LD2, which puts zero
net trim at code 35.5, 4 LSB off the DAC's MSB transition, so the typical
part trims away from that step. trim_span is the smaller reach each side of
zero net trim, and the offset before trim is the op-amp's own at zero net
trim; its systematic part is under 0.25 mV. The offset bench prints the
pedestal's share of the offset at the WAKE code beside it (3.0 to 6.0 mV).

The loop is measured by double injection at the break between OUT and S3,
and the design holds 60 degrees of phase margin and 10 dB of gain margin at
every corner, crossing and input level on the extracted core (stretch rows
phase_margin_60 and gain_margin_10, and doc/design_review.rst section 3 for
the crossings and the mismatch run). The model is fitted to that loop gain
and agrees with the extracted core at every corner. The logic bench runs the logic in
Icarus against the model through d_cosim: 25 offsets from -8 to 70 LSB
(x = n + 0.45 and n + 0.55 for several n), EN falling after every CLK edge of
a wake-up, 24 runt EN pulses and drops at seeded random phases, and CLK
stopping as EN falls, each followed by a full wake-up, with a SystemVerilog
monitor of READY, STROBE against every switch edge and the power-down
outputs. The flow bench runs the stock OpenROAD flow on the logic for
sky130hd with the slow and fast Liberty corners and a 5% derate; the routed
block is 6,209 um2 of die at 39% utilisation.

The planted faults and the rows that catch them are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/dac_polarity.patch | steering gate drives swapped, schematic and layout alike | function_tt |
| tests/faults/pair_finger_swap.patch | two units of the input pair with their gates swapped in the layout | lvs (ossad_core) |
| tests/faults/sar_inverted.patch | the SAR decision inverted in the RTL | logic_bench (193 failed checks) |
| tests/faults/miller_half.patch | the Miller capacitor drawn at half its value, schematic and layout alike | model_phase_margin, the fitted model loop's phase margin (32.7 deg at ff_hot) |

The drawn cells are shown below, made by `make pictures` from the GDS that
`make layout` writes (doc/CELL.png are committed outputs of that target).
Their areas are the figures CELL.area_um2 of
`signoff run signoff/ossad_core.toml`.

| Cell | Size | Area | Content |
|---|---|---|---|
| ossad_opamp | 179.7 x 84.7 um | 15,216 um2 | pair (20 + 20 fingers of 7.5 um, cross-coupled common centroid), mirrors (5 tail and 12 output units), load pair (6 + 6 rings a 3 L 3, common centroid in a dummy frame), CS stage (32 rings), enable switches, Cc 5.7 pF MIM, Rz 1.5 kohm |
| ossad_trimdac | 45.8 x 43.5 um | 1,993 um2 | 132 units of 0.42/6 um (60 of them the diode, 8 the pedestal) in a common-centroid array with a dummy ring, steering switches scaled with bit weight |
| ossad_bias | 80.8 x 32.0 um | 2,589 um2 | beta multiplier, start-up copies and sinks as one 3 x 7 array of L 2 rings (XMN1 centred among the four XMN2 rings, the three start-up copies at the centre and both ends of the top row, each sink pair mirrored about the centre column), start-up and enable rings beside it, the PMOS mirror as A B C C B A in one well, the sink's degeneration strips with dummies under the 1.15 pF filter MIM, RS as one strip |
| ossad_calsw | 16.3 x 5.2 um | 85 um2 | S1 and S3 four least rings each, S2 and S4 one each, every row mirrored about the cell's centre line between dummies so that S1 and S3 see the same neighbours and wires |
| ossad_latch | 44.2 x 125.9 um | 5,568 um2 | preamp pair as two rows of four units in common centroid with end dummies, its 2 x 128 um poly loads interleaved between dummies, the StrongARM's PMOS, rings and tracks mirrored about one axis between VSSA shield tracks, SR latch and buffers as least rings |

![ossad_opamp](doc/ossad_opamp.png)

![ossad_trimdac](doc/ossad_trimdac.png)

![ossad_bias](doc/ossad_bias.png)

![ossad_calsw](doc/ossad_calsw.png)

![ossad_latch](doc/ossad_latch.png)

The wake plot below was made by `make plots` from the wake bench at tt of the
sign-off run above: the sampling capacitor against VIN, the DAC code during
the search, and READY. The datasheet also shows the step and the loop gain
against the model.

![wake-up at tt](doc/wake_tt.png)

## 3 Commands

```
make sim        # whole circuit at tt: wakes, trims, tracks; prints figures, writes build/sim/wake_tt.png
make test       # pytest, then signoff run on each configuration in signoff/, then signoff/pending
make model      # build/model/ossad_buffer.osdi from model/ossad_buffer.va (OpenVAF)
make layout     # build/gds/CELL.gds of the five drawn cells
make pictures   # doc/CELL.png of the five drawn cells, from the GDS
make plots      # doc/wake_tt.png, doc/step_tt.png and doc/loop_tt.png from the last signoff run
make datasheet  # doc/characteristics.rst and doc/model_parameters.rst from the last signoff runs
make yield      # model trim yield over 10,000 draws a corner, into doc/yield.rst and doc/yield.png
make rings      # ring table: one enclosed ring of each size, Magic's W against the field solution
make review     # design-review benches at every corner, written to doc/review.txt
make crossings  # block benches at the eight crossings, schematic and extracted core, into doc/ (-j2: both views at once)
make source-sweep # step bench over the pixel source resistance, into doc/source_resistance.txt
```

`make` alone builds what the benches need: the Python environment in .venv
(with the `klayout` and `scipy` packages), the compiled model, the logic's
d_cosim image (Icarus), its synthesised sky130_fd_sc_hd netlist (Yosys), and
the GDS of the five drawn cells. The GDS is never committed. `make yield` is not
part of CI; its last record is doc/yield.rst.

## 4 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of signoff/ossad.toml (the whole buffer, kind models) and of
signoff/ossad_core.toml (the five drawn cells, kind analog: DRC, LVS, the
locked row on each of the op-amp and DAC and the project's own rows on the
reference, switches and comparator). Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that all that fails is on signoff/pending, and `make test`
prints that list. `make test` fails on SIGNOFF FAIL or ERROR.

Enclosed gates cannot pass the kit's rule poly.11 (no turn of poly on
diffusion), which Magic checks on every transistor; the item
ossad_core:drc:*/poly.11 stays on signoff/pending with its reason, for every
drawn cell. KLayout's deck is clean on the five cells and Magic finds nothing
else. Because signoff checks no enclosed gate, tests/test_enclosed_gates.py
reads the five GDS files and fails on any NMOS gate without a hole, with no
drain in its hole, or outside a p+ ring, and catches a planted rectangular
NMOS in a copy of the op-amp.

signoff/ossad_folded.toml judges the near-supply variant (section 6) on the
schematics of its blocks, kind models.

signoff/pending holds four items, each with its reason: poly.11 on the
enclosed gates of the drawn cells, the near-supply variant's
model_agreement (its model is not fitted yet), the variant's noise_200,
a stretch row of the design's own that it misses at ff_hot, and
ci_wall_time, the specification's 30-minute CI aim, missed on this machine
(section 5). Every part of the base specification is built.

## 5 Tests and run time

`make test` runs the pytest suite (measurement functions, the model bench's
fits and readers, the logic and flow benches' parsers, the tid command bench's
netlist walk, the logic's directed Icarus benches, the netlist writer, the
datasheet table, a few draws of the trim yield against known offsets, the
enclosed-gate check of the GDS, and a check that every inner net a bench
probes exists in the extracted netlists) and then `signoff run`, whole, on
each configuration. .ci/run installs make, patch, python3-venv and g++ (for Verilator) from Debian
and numpy, scipy, klayout, pytest and matplotlib into .venv, and calls
`make test`. It needs ngspice, Icarus, Verilator, OpenVAF, Yosys, Magic,
Netgen, KLayout's deck, OpenROAD with its flow in FLOW_HOME, signoff and
sky130A under PDK_ROOT, as installed on the machine.

One trap of the tools is worth knowing. d_cosim leaves its record of the
outputs that it last sent uninitialised, so the first change of an output can
be dropped. It was seen once in the yield run, where a worker runs many draws
in one ngspice process (Verilator), and `make yield` runs ngspice with
zero-filled allocation (MALLOC_PERTURB_=255) for that reason. The benches that
run the logic in Icarus start one ngspice process a run; none of their runs
showed it, but they do not guard against it.

CPU and wall time, measured on this machine in one run of .ci/run on a clean
clone with ../shared beside it and an empty HOME (8 cores, 2026-12-25, 01:39
to 02:27 UTC):

| Run | Wall time |
|---|---|
| `signoff run signoff/ossad.toml`, whole | 33.3 min: spec 1,823 s, faults 174 s |
| `signoff run signoff/ossad_core.toml`, whole | 5.3 min: spec 308 s, DRC, LVS, extraction and faults 30 s |
| `signoff run signoff/ossad_folded.toml`, whole | 8.6 min: spec 514 s |
| .ci/run, all of it | 48.4 min, with 298 CPU-minutes (294 user, 4 system) |

That run ended SIGNOFF PASS for signoff/ossad.toml, with the lock check
passed and 3 of 3 faults caught; SIGNOFF OPEN for signoff/ossad_core.toml,
with LVS matched on the five cells, the finger-swap fault caught and only
poly.11 open; SIGNOFF OPEN for signoff/ossad_folded.toml, with only
model_agreement open; and it printed the pending list. The figures of
section 2 and section 6, the datasheet's tables and the plots come from its
run folders. `make -j2 crossings` ran beside it from its start until 02:26
UTC, two ngspice processes for its first 3 minutes and one after that. A
second .ci/run on a fresh clone of a later commit that changed only comments
and docs, on an otherwise idle machine (2026-12-25, 02:40 to 03:28 UTC),
printed the same figures in every configuration and took 48.6 minutes and
336 CPU-minutes, so the crossings run did not lengthen the first. The corner ff_cold_rchigh adds one run of every bench that
runs at all corners (four model runs of about 8 minutes in place of three,
for one). The specification's aim of 30 minutes is missed on this machine:
298 CPU-minutes on 8 cores cannot take less than about 37 minutes in any
order, and the item ci_wall_time on signoff/pending says so. The earlier
run of 2026-12-24, ending 17:09 UTC, on an idle machine and without the
corner, took 37.1 minutes and 260 CPU-minutes. Each ngspice run takes one
core; the times below are from each run folder's first and last file.

| Bench | Runs | Each (min) | All (core-minutes) |
|---|---|---|---|
| offset (ossad) | 30 | 3.5 to 4.2 | 114.0 |
| latch (ossad_core) | 30 | 1.0 to 1.4 | 36.4 |
| tid (ossad) | 10 | 3.0 to 4.0 | 36.0 |
| offset (ossad_folded) | 30 | 1.0 to 1.3 | 33.2 |
| model (ossad) | 4 | 8.0 to 8.3 | 32.3 |
| step (ossad) | 4 | 3.9 to 4.1 | 16.1 |
| wake (ossad) | 4 | 3.4 to 3.6 | 14.0 |
| tid (ossad_folded) | 10 | 0.9 to 1.0 | 9.7 |
| latch (ossad_folded) | 6 | 0.9 to 1.0 | 5.8 |
| supply (ossad) | 1 | 5.6 | 5.6 |
| startup (ossad) | 4 | 1.1 to 1.3 | 4.9 |
| step (ossad_folded) | 3 | 1.3 to 1.4 | 3.9 |
| supply (ossad_folded) | 1 | 3.5 | 3.5 |
| wake (ossad_folded) | 3 | 1.1 | 3.4 |
| powerdown (ossad) | 1 | 2.9 | 2.9 |
| fold (ossad_folded) | 3 | 0.9 to 1.0 | 2.9 |
| dac_polarity fault (ossad) | 1 | 2.8 | 2.8 |
| flow (ossad) | 1 | 2.0 | 2.0 |
| loop (ossad) | 12 | 0.1 to 0.2 | 1.9 |
| startup (ossad_folded) | 3 | 0.3 | 1.0 |

Every other bench took under 1 core-minute in all. The base's offset, tid,
step and wake benches run on the extracted blocks and the variant's on
schematics, and the variant's whole-circuit runs take about a third of the
base's; how much of that the extraction accounts for was not measured apart.
The startup benches run 7 us, at least 6 us past the EN edge or the supply
ramp. The supply benches,
which simulate only the windows that the active-current row needs (the plan's
review, V5), take 5.6 and 3.5 minutes. The comparator's 30 runs are the
longest part of signoff/ossad_core.toml; its schematic's run time was not
measured, so what its extraction adds is not known.

## 6 Near-supply variant

ossad_folded is the same buffer for pixels whose levels sit near the supply:
VIN and VOUT from 1.0 to 1.4 V, VCAL at 1.2 V, at every supply from 1.62 to
1.98 V. The base's PMOS-input op-amp, NMOS switches and PMOS-input comparator
cannot work there, so the variant has its own op-amp, switches, comparator
and top, and shares the reference, the trim DAC and the logic unchanged.
It is a second top, not a mode pin, so neither variant carries the other's
devices. This is its first cut: every block is a schematic (nothing of the
variant is drawn yet) and it has no Verilog-A model fit of its own.

```
 VIN ──S1──┐                                    ┌───────────────────┬──► VOUT ── 500 Ω ── 2 pF
 VCAL ─S2──┴─ INP ─┐   ┌─────────────────────┐   │                   │
                   ├──►│ ossad_opamp_folded  ├───┘                   ▼
 VCAL ─S4──┬─ INN ─┘   │ NMOS ring pair,     │                ┌─────────────┐
 VOUT ─S3──┘           │ PMOS folding, lvt   │◄── LD1, LD2 ───│ossad_trimdac│◄── B[5:0], HALF
                       │ cascodes, NMOS CS   │                └──────▲──────┘
                       └──────────▲──────────┘                       │ IDAC
   ossad_calsw_pmos (S1..S4,      │ IOPA          ossad_bias ────────┘
   pfet_01v8_lvt, gates low)                       (shared)
 VOUT, VCAL ──► ossad_latch_nmos (NMOS preamp, NMOS StrongARM) ──► CMP ──► ossad_cal (shared)
```

| Path | Content |
|---|---|
| spice/ossad_opamp_folded.spice | NMOS enclosed-gate pair (two rings a side of a 1, L 2.5) on a 40 uA tail, 60 uA PMOS folding sources (1.5 times the tail), pfet_01v8_lvt cascodes, enclosed-gate NMOS low-voltage cascode mirror with LD1 and LD2 at the cascodes' sources, NMOS CS output stage on a 100 uA source, Miller Cc with Rz |
| spice/ossad_calsw_pmos.spice | S1 and S3 five pfet_01v8_lvt of W 5, L 0.35 each, S2 and S4 one; gates close low, n-wells at VDDA |
| spice/ossad_latch_nmos.spice | enclosed-gate NMOS preamp (two rings a side of a 3, L 1.5) with poly loads, feeding an NMOS-input StrongARM near VDDA - 0.3 V, and an SR latch; VOUT above VCAL gives CMP = 1 |
| spice/ossad_top_folded.spice | the blocks above, the shared ones, and the kit cells that drive them; the switch drivers are NAND gates that give active-low controls and break before make |
| benches/folded/ | links to the base's decks, and variant.inc, which names the variant's top and sets the levels 1.0, 1.2 and 1.4 V and VCAL 1.2 V; fold.sp, the variant's own deck, prints the folding nodes through the 0.4 V step |
| signoff/ossad_folded.toml | the variant's configuration (kind models), with its locked rows in signoff/ossad_folded.limits.toml, copied unchanged |
| tests/cases/fold_known.sp | the fold bench's recovery measure on sources of known shape (tests/test_fold_known.py) |

The base's decks take the top, the levels and VCAL from benches/variant.inc,
and the variant's from benches/folded/variant.inc, so each bench is written
once. The wrappers in each variant.inc also drive the switches' controls:
the PMOS switches close on a low gate, so the variant's wrapper takes each
control from VDDA.

The figures below were made by `signoff run signoff/ossad_folded.toml` on
these sources, on the schematic of every block, in the clean-clone CI run of
section 5 (2026-12-25, ending 02:27 UTC). It ended SIGNOFF OPEN, with function_tt met at tt and only
model_agreement open (not built). The slow-corner cases of the
plan's review (the design review record, section 15) are rows here: the
switches at 1.0 V with 1.98 V on their n-wells, the comparator at both supply
ends of every corner (so ff, 85 C, 1.62 V is ff_hot at vdd 1.62), and the
trim reach at ss_cold.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| settle | step.settle_ns | at most 300 ns | 93.8 ns | ss_cold | schematic |
| wake | wake.wake_us | at most 5 us | 3.93 us | tt | schematic, logic in d_cosim |
| residual_offset | offset.residual_mv | at most 1.5 mV | 0.80 mV | ff_hot sample 4 | schematic, 10 samples a corner |
| phase_margin | loop.pm_deg | at least 55 deg | 72.5 deg | ff_hot, 1.0 V | schematic, double injection |
| dc_gain | loop.gain_db | at least 66 dB | 98.2 dB | ff_hot, 1.4 V | schematic |
| active_current | supply.active_ua | at most 400 uA | 318.8 uA | tt | schematic, logic as kit-cell transistors |
| powerdown_current | powerdown.pd_ua | at most 1 uA | 0.0043 uA | ff_hot | schematic |
| function_tt | wake.error_mv | at most 1.9 mV | 0.55 mV | tt | schematic, logic in d_cosim |
| function | wake.error_mv | at most 1.9 mV | 0.66 mV | ff_hot | schematic, logic in d_cosim |
| bias_startup | startup.start_us | at most 1 us | 0.65 us | ss_cold | schematic |
| model_agreement | model.settle_error_pct | at most 20% | not built | | signoff/pending |
| switch_on_resistance (own) | calsw.ron_ohm | at most 1 kohm | 690 ohm | ss_cold, 1.98 V, 1.0 V in | schematic switches alone |
| latch_resolve (own) | latch.resolve_ns | at most 50 ns | 1.31 ns | ss_cold, 1.62 V | schematic comparator alone |
| trim_span (own) | span.span_mv | at least 20 mV | 23.9 mV | ss_cold | schematic |
| pretrim_offset (stretch) | offset.pretrim_mv | none | -2.77 to +3.39 mV | all corners | schematic |
| residual_offset_tid (stretch) | tid.residual_mv | at most 1.5 mV | 0.76 mV | tt sample 6 | schematic |
| settle_200 (stretch) | step.settle_ns | at most 200 ns | 93.8 ns | ss_cold | schematic |
| noise_200 (stretch, own) | noise.noise_uv | at most 200 uV | 220.0 uV, missed | ff_hot | schematic, .noise in TRACK |
| fold_recovery (stretch, own) | fold.fold_recover_ns | at most 100 ns | 66.3 ns | ss_cold | schematic, the step's circuit |

noise_200 is missed at ff_hot and stands in signoff/pending; it is a
stretch row of the design's own, printed only, and nothing was tried on it
yet. The phase margins were read against the closed loop: the loop bench's
closed-loop response shows no peaking at any corner (peak under 0.01 dB),
as 72 to 77 degrees implies, and after the step first enters its 0.4 mV
band it leaves it again by at most 1.8 mV (step.ring_mv, ss_cold). The fold
bench's recovery measure gives the closed-form answer within one 0.2 ns
step on sources of known shape (tests/test_fold_known.py). The switches'
DC figure was read against the time constant that S1 makes with 10 pF for a
10 mV step (calsw_rc bench, `signoff sim signoff/ossad_folded.toml calsw_rc
--corner ss_cold --at vdd=1.62,1.98 --at vin=1.0`): 568.8 and 662.7 ohm
against the DC bench's 587.4 and 689.7 ohm, 3 to 4% under it.

The fold bench at each corner (same run): the lowest folding node is 1.171,
1.216 and 1.259 V, the least PMOS cascode current 2.34, 8.55 and 17.9 uA,
and the recovery 66.3, 45.3 and 32.5 ns at ss_cold, tt and ff_hot.

The comparator at each corner and supply end (latch bench, same run):

| Corner | VDDA | Resolve (ns) | Kick (mV) | Offset (mV) | Current (uA) |
|---|---|---|---|---|---|
| tt | 1.62 | 1.163 | 0.344 | -0.1 | 25.2 |
| tt | 1.98 | 0.767 | 0.550 | -0.1 | 25.5 |
| ss_cold | 1.62 | 1.310 | 0.292 | 0.0 | 25.1 |
| ss_cold | 1.98 | 0.776 | 0.479 | 0.0 | 25.4 |
| ff_hot | 1.62 | 1.078 | 0.413 | -0.1 | 25.5 |
| ff_hot | 1.98 | 0.761 | 0.630 | -0.1 | 25.8 |

The offset column is the comparator without mismatch, from the bench's up
and down ramps; the offset bench's mismatch samples include the
comparator's.

What is not done in this cut: the variant's blocks are not drawn, its model
is not fitted, its loop was not run at codes 0 and 63 or at the supply
crossings, and the pixel source sweep, the headroom bench and the crossing
benches of the base were not run on it.
