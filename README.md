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

RESULTS_TABLE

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

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `cv_channel.spice` and `cv_readout.spice` join them |
| `rtl/` | `sar_cal.sv` and the wrapper that ngspice's d_cosim runs in Icarus |
| `benches/` | ngspice decks of the sign-off and the Python measurements of the transfer bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design notes, the plan review, design failures and plots |
