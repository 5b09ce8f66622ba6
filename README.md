# OSSAD

OSSAD is a duty-cycled unity-gain buffer on SKY130 between an off-chip 3T
active-pixel imager and the SAR ADC of a microcontroller. It sleeps at
10 nA, wakes on EN, trims its own input offset with a 6-bit current DAC whose
code a successive-approximation search in SystemVerilog finds, and then drives
the pixel's reset and signal levels (0.2 to 0.6 V) into a 2 pF sampling
capacitor behind 500 ohm. The op-amp and trim DAC are the drawn core. Their
NMOS are sized to widths that an enclosed gate in a p+ ring can give, and the
trim is found again at every wake-up, so total-dose threshold shift is
calibrated out.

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
| spice/ | one subcircuit a block: ossad_opamp, ossad_bias, ossad_trimdac, ossad_calsw, ossad_latch, and ossad_top with its kit interface cells |
| rtl/ | ossad_cal.sv (sequencer and SAR search) and its d_cosim wrapper |
| benches/ | plain ngspice decks, one a bench |
| python/ossad_meas/ | measurements that the decks cannot make, and the wake plot |
| signoff/ | sign-off configuration, locked rows, pending list |
| doc/ | design review record, design failures, review figures |

## 2 Results

Every figure below is on the schematic (transistors with junction areas and
estimated wire loads, no layout yet) and was made by
`signoff run signoff/ossad.toml` on these sources, which ended SIGNOFF OPEN.
Offset rows are the worst of 10 fixed-seed mismatch samples at each corner.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 85 C).

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| settle | step.settle_ns | at most 300 ns | 202.7 ns | ss_cold | schematic |
| wake | wake.wake_us | at most 5 us | 4.03 us | all corners | schematic |
| residual_offset | offset.residual_mv | at most 1.5 mV | 0.54 mV | ff_hot sample 2 | schematic |
| phase_margin | loop.pm_deg | at least 55 deg | 58.7 deg | ff_hot, 0.4 V | schematic |
| dc_gain | loop.gain_db | at least 66 dB | 66.4 dB | ff_hot, 0.2 V | schematic |
| active_current | supply.active_ua | at most 400 uA | 195.8 uA | tt | schematic |
| powerdown_current | powerdown.pd_ua | at most 1 uA | 0.010 uA | ff_hot | schematic |
| function_tt | wake.error_mv | at most 1.9 mV | 0.38 mV | tt | schematic |
| function | wake.error_mv | at most 1.9 mV | 0.40 mV | ss_cold | schematic |
| bias_startup | startup.start_us | at most 1 us | 0.22 us | ss_cold | schematic |
| pretrim_offset (stretch) | offset.pretrim_mv | none | -3.0 to -0.1 mV | tt | schematic |
| residual_offset_tid (stretch) | tid.residual_mv | at most 1.5 mV | 0.50 mV | tt sample 4 | schematic |
| settle_200 (stretch) | step.settle_ns | at most 200 ns | 202.7 ns, missed | ss_cold | schematic |

The rows model_agreement, logic_bench, logic_reset and the three flow rows
are not measured yet, because the Verilog-A model, the logic bench and the
flow are not built. They stand in signoff/pending with every other part not
built yet (drawn core and its analog configuration, model, datasheet, three
planted faults). The planted fault tests/faults/dac_polarity.patch (trim DAC
steering swapped) is caught by function_tt.

The wake plot below was made by `make sim` (wake bench at tt): the sampling
capacitor against VIN, the DAC code during the search, and READY.

![wake-up at tt](doc/wake_tt.png)

## 3 Commands

```
make sim      # whole circuit at tt: wakes, trims, tracks; prints figures, writes build/sim/wake_tt.png
make test     # pytest, then signoff run on each configuration in signoff/, then signoff/pending
make review   # design-review benches at every corner, written to doc/review.txt
```

`make` alone builds what the benches need: the Python environment in .venv,
the logic's d_cosim image (Icarus) and its synthesised sky130_fd_sc_hd netlist
(Yosys).

## 4 Sign-off

The project needs the `signoff` command of this machine, which judges every
row of signoff/ossad.toml. Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that all that fails is on signoff/pending, and `make test`
prints that list. `make test` fails on SIGNOFF FAIL or ERROR.

## 5 Tests and run time

`make test` runs the pytest suite (measurement functions, the logic's
directed Icarus benches, the netlist writer) and then `signoff run`, whole.
.ci/run installs make, patch and python3-venv from Debian and numpy, pytest
and matplotlib into .venv, and calls `make test`. It needs ngspice, Icarus,
Yosys, signoff and sky130A under PDK_ROOT, as installed on the machine.

CPU time, measured on this machine:

| Run | CPU time |
|---|---|
| one whole-circuit run (wake bench at tt, logic in d_cosim) | 44 s |
| supply bench (logic as kit-cell transistors) | 4 min |
| `signoff run signoff/ossad.toml`, whole (8 cores) | 51 min CPU, 10 min wall |
| .ci/run on a clean clone (8 cores) | 52 min CPU, 9.8 min wall |

The .ci/run figure is from a clean clone with an empty HOME, which ended
SIGNOFF OPEN and printed the pending list.
