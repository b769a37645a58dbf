# cv_readout

cv_readout is a chopper-stabilized capacitance-to-voltage readout channel for a capacitive MEMS
vibration sensor, built as hard IP on IHP SG13G2 with 3.3 V sg13_hv devices. It turns the
sensor's differential capacitance into a differential output voltage of 3.33 V/pF. At reset
release it cancels the bridge's imbalance with an 8-bit trim bank of 10 fF cap_cmim units, found
by a successive-approximation search that resolves one bit per excitation period.

```
  VREFP VREFN VCM                                          CLK        RSTN (VDDD)
     |                                                      |           |
 +---v--------+   VDP   +---------+                    +----v---+   +---v-----+
 | exc_driver |-------->| sensor  |  CIP  +----------+ | clkgen |   | sar_cal |--> CAL_DONE
 | exc_driver |-------->| bridge  |------>|charge_amp| +--------+   | (RTL)   |
 +------------+   VDM   |  +trim  |  CIM  |  + cmfb  |  EX SH RST   +---------+
                        |  bank   |------>|  Cint    |  PARK LCLK    ^       |
                        +---------+       +----------+               | cmp   | code, cal_en, rst_req
                                           VOP | | VON               |       v
                                 +---------+   | +-->  strongarm ----+   level shifters
                     OUTP <------| buffers |<--sample_hold<--chopper
                     OUTM <------|  (2)    |
                                 +---------+
```

The excitation drivers apply an antiphase ±1.0 V square wave about VDD/2 to the bridge at
200 kHz. The charge amplifier integrates the bridge's charge on Cint = 0.6 pF, the chopper at its
output swings the signal back to DC in step with the excitation, and the sample-and-hold takes it
just before every excitation edge. A reading is the mean of the two held phases of one period.
Calibration periods drive the bridge exactly as normal operation does, so the search nulls the
charge that a reading sees. Between resets only Cint holds stage one's charge, so sar_cal
re-centres stage one once every 256 periods (1.28 ms) through one parked reset period, while the
outputs hold their last sample. charge_amp, cmfb and chopper are drawn from the kit's PCells, and
every bench simulates their extracted layout, with the parallel fingers of each device merged
(design notes, section Layout). The design is described in
[doc/design.rst](doc/design.rst), its plan review in [doc/design_review.rst](doc/design_review.rst)
and its use in [doc/datasheet.rst](doc/datasheet.rst).

## Ports

| port | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sar_cal and the low side of the level shifters |
| VREFP, VREFN | input | VDD/2 ± 1.0 V | excitation levels from the bench reference |
| VCM | input | midpoint of VREFP and VREFN, within ±10 mV | park level before the first normal edge, rest level of idle trim units |
| IBIAS | input | 10 µA into the IP | bias |
| CLK | input | 0 to VDD, 200 kHz | excitation clock |
| RSTN | input | 0 to VDDD | calibration starts when it rises. It must stay low for at least 20 µs after VDD, VDDD, VREFP, VREFN, VCM and IBIAS are valid |
| RANGE | input | 0 to VDDD | gain range, held low. Every figure here is of the low range (3.33 V/pF) |
| VDP, VDM | output | VREFN to VREFP | excitation outputs |
| CIP, CIM | input | VCMO (0.4·VDD) | sense inputs |
| OUTP, OUTM | output | VCMO ± 0.6 V | differential output into 10 pF |
| CAL_DONE | output | 0 to VDDD | calibration finished |

## Results

Every figure comes from the sign-off run of CI at commit d1285e5 on 2026-12-23 (`.ci/run` on a
clean clone, 825 s and 100.3 CPU-minutes on 8 cores, SIGNOFF PASS for both configurations).
"extracted" means that charge_amp, cmfb and chopper were simulated from their extracted layout,
with the parallel fingers of each device merged, and the other blocks from their schematics.
Where a row was not measured at every corner, the corners that ran are given.

| row | limit | result | corners | from | status |
|---|---|---|---|---|---|
| function_tt: readout error of a 0.2 pF step after calibration | ≤ 10 % | 1.89 % | tt | extracted | met |
| function | ≤ 10 % | 1.68 to 2.14 % | tt, ss_mimtyp, ff_mimtyp | extracted | met |
| function_mim_spread (the project's own row) | reported | 10.75 (ss) and 8.79 (ff) % | ss, ff | extracted | reported |
| calibration_time | ≤ 60 µs | 49.9 µs | tt, ss, ff | extracted | met |
| residual_offset | ±20 fF | −0.33 to 5.31 fF | 15 mismatch runs at −1, 0, +1 pF of one-arm imbalance, tt | extracted | met |
| offset_before_trim | reported | −534.9 to 535.9 fF | the same 15 runs | extracted | reported |
| supply_current | ≤ 3.0 mA | 1.92 mA | tt | extracted | met |
| sensitivity | 3.135 to 3.465 V/pF | 3.306 to 3.310 V/pF | tt, ss_mimtyp, ff_mimtyp | extracted | met |
| sensitivity_mim_spread | reported | 3.01 (ss) to 3.67 (ff) V/pF | ss, ff | extracted | reported |
| settling | ≤ 1 µs | 0.66 to 0.69 µs | tt, ss, ff | extracted | met |
| nonlinearity | ≤ 0.2 %FS | 0.002 to 0.012 %FS | tt, ss | extracted | met |
| noise (estimate from .noise) | ≤ 150 zF/√Hz | 109.0 zF/√Hz | ss, 85 C | extracted | met |
| noise_stretch | ≤ 80 zF/√Hz | 109.0 zF/√Hz | ss, 85 C | extracted | missed (stretch) |
| stage1_phase_margin (hold path tracking or holding) | ≥ 60° | 68.9 to 69.1° | tt, ss, ff | extracted | met |
| stage1_cm_phase_margin | ≥ 60° | 66.0 to 69.2° | tt, ss, ff | extracted | met |
| buffer_phase_margin | ≥ 60° | 65.4 to 86.6° | tt, ss, ff | schematic (buffer not drawn) | met |
| startup (from valid supplies, bias and clkgen running) | ≤ 20 µs | 0.4 to 1.6 µs | tt, ss, ff | extracted | met |
| stage1_headroom (the project's own row): least distance of the wave at ±0.3 pF plus 50 mV from the range within 6 dB of peak gain | ≥ 100 mV | 166.1 to 172.4 mV | tt, ss, ff | extracted | met |
| stage1_drift (the project's own row): equilibrium shift of the wave's centre a side, ±0.3 pF, 15 pA into one sense input | ±50 mV | −17.6 to −14.9 mV | tt, ss, ff | extracted | met |
| stage1_drift_mismatch | ±50 mV | −17.0 to 16.5 mV | 5 mismatch samples, tt | extracted | met |
| input_level (the project's own row): least distance of the sense inputs' levels from the input pair's range | ≥ 100 mV | 1030 to 1275 mV | tt, ss, ff | extracted | met |
| input_level_mismatch | ≥ 100 mV | 1249 to 1259 mV | 5 mismatch samples, tt | extracted | met |
| model_agreement: model sensitivity against the transistors | ≤ 3 % | 0.03 to 0.14 % | tt, ss, ff | model, and transistors with the core extracted | met |
| bandwidth | ≥ 25 kHz | 88.3 kHz | tt | model | met (stretch) |
| model_sensitivity (the project's own row) | 3.135 to 3.465 V/pF | 3.311 V/pF | tt | model | met |
| model_search_offset, model_hold_offset, model_buffer_offset (the project's own rows, sigma) | reported | 3.75, 0.017 and 0.92 mV | 10 mismatch samples, tt | model's block decks, core extracted | reported |
| logic_bench: failures of the sar_cal testbench | 0 | 0 | 471 cases | Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | Icarus | met |
| flow_violations | 0 | 0 | slow and fast | OpenROAD flow | met |
| slack_slow, slack_fast (5 % derate) | ≥ 0 ns | 0.346 ns, 0.113 ns (hold) | slow, fast | OpenROAD flow | met |

flow_violations counts the router's markers, the nets that break the antenna rule and the markers
of the kit's minimal KLayout DRC deck, run on sar_cal's GDS with its density rules off, because
density is met by the chip's fill. sar_cal has no LVS, since the flow's `make lvs` compares
nothing as installed. The kit's whole DRC with its maximal deck, run once outside CI on the GDS of
commit fdbbf7c (`make flow-drc`), flags only the nine global density minimums of Activ, GatPoly
and the seven metals, with one marker each ([doc/flow.rst](doc/flow.rst)).

The model's offset rows give the sigma of the offsets that calibration leaves, which the design
notes (section Model) refer to dC.

The drawn core, signed off by `signoff run signoff/core.toml` (SIGNOFF PASS) in the CI run
above:

| cell | area | extracted wiring | DRC | LVS | row on the block alone (tt, ss, ff) |
|---|---|---|---|---|---|
| charge_amp | 62307 µm² | 2273 fF | clean | match | open-loop gain 84.1 to 84.3 dB (≥ 80 dB) |
| cmfb | 603 µm² | 37 fF | clean | match | supply current 62.7 to 65.0 µA (≤ 100 µA) |
| chopper | 346 µm² | 42 fF | clean | match | on-resistance 404 to 654 Ω (≤ 1 kΩ) |

DRC is the kit's KLayout deck as signoff runs it. Its latch-up rule LU.b passes a diffusion
when any part of it lies within 20 µm of a substrate tie, so `make layout` checks every part
as well (design notes, section Layout).

The five planted faults were caught in the same run: the buffer's Miller capacitor a hundredth of
its size by buffer_phase_margin, a slip in the input-pair pattern of the layout by LVS, the
drivers' pull-up source on VCM by model_sensitivity, their park switches drawn 10 µm long by
stage1_drift, and sar_cal's comparator sense inverted by logic_bench.

## Use

Two commands do all the set-up on a fresh machine. The main job runs the whole channel at the
typical corner (calibration against a +0.6 pF bench imbalance, then a 0.2 pF step) and plots it
to `doc/channel_tt.png`:

    make channel

The tests (the measurement code's unit tests, then the whole sign-off):

    make check

The project needs ngspice 45, Icarus Verilog, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`
(for sar_cal's place and route), Python 3 with pip, the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`, the sign-off command installed on this machine, which judges every
row of the specification and the drawn core's DRC, LVS and extraction. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which CI prints on every run.

Longer runs outside CI: `make stoprate` counts "timestep too small" stops of the channel deck
over 24 mismatch seeds at tt and ss, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges (`doc/crossings.rst`), `make longrun` runs stage one
alone for 20 ms at tt and ff through its re-centrings and prints the centre's drift rates
(about two CPU-hours a corner, four runs side by side),
`make blocks` runs the latch, logic and device-noise checks, `make noise-split` splits the noise
estimate by device group, and `make layout-png` draws the layout pictures.
`make sar` and `make flow` run sar_cal's Icarus benches and its OpenROAD flow alone, and
`make flow-drc` runs the kit's whole KLayout DRC on the flow's GDS.

## Status

Every part of the specification is built: the channel with its core drawn and extracted, the
Python model and its bench, sar_cal's testbench, reset test and OpenROAD flow, and the five
planted faults. Stage one holds its DC point in continuous operation through the re-centring, with
the project's own rows on its drift, its inputs' level and its headroom. Both sign-off
configurations end in SIGNOFF PASS. `signoff/pending` holds one figure that no row gates: stage
one's headroom at the crossing of slow transistors, 3.0 V, 85 C and the MIM capacitor small
(−76.6 mV against 100 mV, two attempts recorded in the design notes, section Stage-one headroom).
Each design failure met so far has a short note under `doc/failures/`.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `cv_channel.spice` and `cv_readout.spice` join them |
| `layout/` | the KLayout script that draws charge_amp, cmfb and chopper from the kit's PCells and their mirrored wiring tables, the script that merges the fingers of their extraction, and the one that compares the sense inputs' wiring capacitance side by side |
| `model/` | the Python model of the channel, whose parameters the `model` bench measures |
| `rtl/` | `sar_cal.sv` and the wrapper that ngspice's d_cosim runs in Icarus |
| `flow/` | the OpenROAD flow script, configuration and constraints of sar_cal, and its figures script |
| `benches/` | ngspice decks of the sign-off, their Python measurements and the stop counter |
| `signoff/` | the two sign-off configurations (`core.toml` for the drawn cells, `cv_readout.toml` for the channel), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, sar_cal's Icarus benches under `tests/logic/`, their generated cases under `tests/cases/`, and the planted faults under `tests/faults/` |
| `doc/` | design notes, the plan review, the datasheet, design failures, plots, CI times and the script that sums each bench's CPU |
