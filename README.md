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
                        +---------+       +----------+               | cmp   | code, cal_en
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
The design is described in [doc/design.rst](doc/design.rst) and its plan review in
[doc/design_review.rst](doc/design_review.rst).

## Results

Every figure comes from the schematic, in the sign-off run of CI at commit 5e80fa4 on 2026-12-22
(`signoff run signoff/cv_readout.toml`, 2414 s in all). Where a row was not measured at every
corner, the corners that ran are given.

| row | limit | result | corners | status |
|---|---|---|---|---|
| function_tt: readout error of a 0.2 pF step after calibration | ≤ 10 % | 1.21 % | tt | met |
| function | ≤ 10 % | 0.98 to 1.50 % | tt, ss_mimtyp, ff_mimtyp | met |
| calibration_time | ≤ 60 µs | 49.9 µs | tt, ss, ff | met |
| supply_current | ≤ 3.0 mA | 1.92 mA | tt | met |
| noise (estimate from .noise) | ≤ 150 zF/√Hz | 136.3 zF/√Hz | ss, 85 C | met |
| noise_stretch | ≤ 80 zF/√Hz | 136.3 zF/√Hz | ss, 85 C | missed (stretch) |
| stage1_phase_margin | ≥ 60° | 72.8° | tt, ss, ff | met |
| stage1_cm_phase_margin | ≥ 60° | 66.3° | tt, ss, ff | met |
| buffer_phase_margin | ≥ 60° | 65.4° | tt, ss, ff | met |
| startup | ≤ 20 µs | 5.8 µs | tt, ss, ff | met |
| sensitivity | 3.135 to 3.465 V/pF | 3.328 to 3.333 V/pF | tt, ss_mimtyp, ff_mimtyp | met |
| sensitivity_mim_spread | reported | 3.03 (ss) to 3.70 (ff) V/pF | ss, ff | reported |
| settling | ≤ 1 µs | 0.58 to 0.61 µs | tt, ss, ff | met |
| nonlinearity | ≤ 0.2 %FS | 0.018 %FS | tt, ss | met |
| residual_offset | ±20 fF | −0.75 to 5.59 fF | 14 of 15 mismatch runs at tt | pending |
| offset_before_trim | reported | −539 to 511 fF | 14 of 15 mismatch runs at tt | reported |
| model_agreement, bandwidth, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | not built yet | | pending |

One of the 15 mismatch runs of the channel bench stopped with "timestep too small" in ngspice,
so the residual-offset row has no figure for that run. What is known of the cause and what was
tried are in `doc/failures/timestep_too_small.rst`.

## Use

Two commands do all the set-up on a fresh machine. The main job runs the whole channel at the
typical corner (calibration against a +0.6 pF bench imbalance, then a 0.2 pF step) and plots it
to `doc/channel_tt.png`:

    make channel

The tests (the measurement code's unit tests, then the whole sign-off):

    make check

The project needs ngspice 45, Icarus Verilog, Python 3 with pip, the IHP SG13G2 kit in
`$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine, which judges every
row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints on
every run.

## Status

This is the first cut of the whole channel, on the schematic. What is not met or not built yet
is listed in `signoff/pending`, one row each with its reason: the Python model, the sar_cal
bench and flow, the layout of the core, the planted faults, the runs at the corner crossings,
and the residual-offset row, because ngspice stops one of the 15 mismatch runs of the channel
bench (see `doc/failures/timestep_too_small.rst`). Each design failure met so far has a short
note under `doc/failures/`.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `cv_channel.spice` and `cv_readout.spice` join them |
| `rtl/` | `sar_cal.sv` and the wrapper that ngspice's d_cosim runs in Icarus |
| `benches/` | ngspice decks of the sign-off and the Python measurements of the transfer bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design notes, the plan review, design failures and plots |
