Design review of the cv_readout plan
====================================

The plan was reviewed before any circuit was drawn, against the specification and the locked
limits, by working concrete cases through it. Nine faults were found and the plan was fixed as
below, and later reviews added the cases from R10 on. No limit was eased. The last column names the run in this project that covers each fault.
Figures in that run come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - transfer at ss, +0.3 pF, stage one released with VDP low: one output toggles between
       1.2 V and 0.2 V, the NMOS cascode leaves saturation and the wave re-centres only over
       milliseconds.
     - serious
     - The excitation drivers are parked at VCM whenever stage one is in reset, so the first edge
       after release is a half step and the wave starts centred.
     - ``transfer`` at ±0.3 pF, every corner of the sensitivity, settling and nonlinearity rows.
       It prints ``stage1_high_v``, ``stage1_low_v`` and ``stage1_centre_mv``, which R16 holds
       against the linear range of stage one.
   * - R2
     - 3.5 nV/√Hz with a 3 MHz closed-loop bandwidth folds to about 180 zF/√Hz at 85 C, and the
       buffers' flicker had no line in the budget.
     - serious
     - Noise is budgeted as integrated stage-one noise at the hold capacitor (under 180 µV rms at
       ss and 85 C), the closed-loop bandwidth stays within 1.3 to 2.0 MHz and each buffer's
       flicker stays under 100 nV/√Hz at 1 kHz.
     - The ``noise`` row at ss and 85 C (``benches/noise.sp``), which prints ``stage1_rms_uv`` and
       ``buffer_nv_rthz`` too. ``stage1_loop`` prints ``bw_mhz`` at tt, ss and ff.
   * - R3
     - A pseudo-resistor sized for 2 ms at 27 C falls to about 20 µs at ff and 85 C, so the output
       droops 2.6% before the next sample.
     - serious
     - First, replica-biased gates held τ above 2.5 ms at ff and 85 C. Since R25 there are no
       pseudo-resistors and nothing conducts across Cint between resets, so the wave does not
       droop at all.
     - The settling row at ff (85 C), which counts droop up to the next edge.
   * - R4
     - channel at ff with the MIM capacitor at bcs: Cint is 0.54 pF and the reading is 11.1% high
       before any circuit error.
     - serious
     - The function rows hold the MIM capacitor typical (tt, ss_mimtyp, ff_mimtyp). The spread is
       reported by the sensitivity_mim_spread row.
     - The locked function and sensitivity_mim_spread rows.
   * - R5
     - A 0.2 pF step on one arm injects 0.2 pF × 0.33 V of charge and a ±110 mV ripple on a 333 mV
       reading.
     - serious
     - The channel bench steps dC on all four branches, so each arm stays at 10 pF, and a reading is
       the mean of the two held phases of one period.
     - ``channel``: 0.1 pF on each arm moves from one excitation output to the other.
   * - R6
     - Code 128 with dC = 0: CIP carries 255 units and CIM 128, which gives about 42 fF of offset.
     - minor
     - Arm M carries 127 more units resting on VCM.
     - ``transfer`` prints ``offset_dc0_ff`` at dC = 0 and code 128.
   * - R7
     - The timing table had no hold window before the falling excitation edge.
     - minor
     - The sample-and-hold window is CLK xor its 250 ns delay, two windows a period.
     - ``transfer`` and ``channel`` read both held phases of a period.
   * - R8
     - RSTN rising just after a CLK edge adds two periods of synchroniser, and CAL_DONE could reach
       60 µs.
     - minor
     - The mid code is sar_cal's reset value and CAL_DONE rises on the edge that registers the last
       decision, at most 10 periods after release.
     - The calibration_time row at tt, ss and ff. ``channel`` raises RSTN 100 ns after a CLK edge.
   * - R9
     - 33 channel runs would take 10 to 21 minutes of CI.
     - minor
     - The offset before trim and the residual offset share their runs. R12 gives how the offset
       before trim is taken from them.
     - The CI time recorded in :doc:`ci_time`.
   * - R10
     - Calibration stepped the drivers from VCM while normal operation steps between VREFP and
       VREFN. With VCM 10 mV low and a +1 pF one-arm imbalance the null lands about 15 fF of
       one-arm trim too far, about 7.5 fF of dC in normal operation.
     - serious
     - Calibration periods step the drivers exactly as normal operation does. The drivers park
       at VCM only in the reset before the first normal edge (PARK = CALL and not RSTREQ and
       not D2), which stays a half step for R1.
     - ``channel`` runs with VCM 10 mV below the midpoint. In CI at 5698429 the residual
       offset of the 15 mismatch runs at −1, 0 and +1 pF was −0.71 to 5.16 fF, extracted core.
   * - R11
     - RSTN released at 1 µs after the supplies, just before a CLK edge: the top bits are decided
       while stage one may still be starting, and a dropped top bit leaves about 500 fF.
     - serious
     - RSTN must stay low for at least 20 µs after VDD, VDDD, VREFP, VREFN, VCM and IBIAS are
       valid. The start-up of stage one is at most 6.3 µs at tt, ss and ff and at the crossings
       (``doc/crossings.rst``), so the rule has a margin of three.
     - ``channel`` from a 10 µs supply ramp with RSTN released 20 µs after it, 0.7 ns before a
       CLK edge, at −1 pF: code 30 and a residual offset of 1.0 fF at ss, code 9 and 4.2 fF at
       ff (``signoff sim`` at f1962ac, extracted core). The channel bench of CI releases RSTN
       0.6 µs after its supplies, earlier than the rule, which a bench may do.
   * - R12
     - With full-step calibration stage one clips beyond about 0.33 pF, so the first calibration
       period no longer measures the offset before trim.
     - serious
     - The offset before trim is the residual offset after calibration plus (N − 128) × 5 fF of dC.
     - ``offset_before_trim`` at −1, 0 and +1 pF: −535.7 to −534.8 fF, −1.0 to 0.0 fF and
       533.6 to 534.9 fF in CI at 5698429, that is the applied ±500 fF of dC and the 7% of R15.
   * - R13
     - Some whole-channel runs stopped with "timestep too small" at 16.0007 µs, which left the
       residual offset without a figure and could fail any met row by chance.
     - serious
     - The bench clock is a PWL source. The PULSE source's breakpoint at its fourth rising edge
       was the likely cause (``doc/failures/timestep_too_small.rst``).
     - ``make stoprate`` on copies of the tree at 50d68b1 with the PWL clock: 0 stops in 30 runs,
       against 5 in 24 at tt with the PULSE clock. At 1683a58, on the reduced extraction and with
       no rshunt, 0 stops in 24 runs at tt and 0 in 24 at ss.
   * - R14
     - Noise met with 9% margin on the schematic, and extraction takes some of it.
     - minor
     - The folding sinks are 4 µm long, the load capacitors 12.2 pF and the Miller capacitors of
       the common-mode loop 2.6 pF.
     - ``noise`` at ss and 85 C: 136.3 zF/√Hz before on the schematic, 121.7 after on the
       schematic (``signoff sim`` at b8ef619) and 107.9 on the extracted core in CI at 5698429,
       where the extra output capacitance lowers the bandwidth. Settling is 0.65 to 0.66 µs and
       the supply current 1.92 mA at tt in the same run.
   * - R15
     - The search lands 6.5% beyond δ/10 fF (code 192 for +0.6 pF, where the ideal bank gives
       188), which a reader could take for an offset.
     - minor
     - None needed. The common-mode step of the sense inputs acts on the arm's extra δ, and the
       bank cancels it with the rest, so the residual offset is unaffected. The source is
       explained in the design notes.
     - ``transfer`` at dC = 0 and code 128 shows no offset: −0.24 fF in CI at 5698429. The codes of the
       same run follow 128 + 1.065·δ/10 fF: 192 at +0.6 pF, 20 or 21 at −1 pF, 234 or 235 at +1 pF.
   * - R16
     - R1's own check, a stage-one excursion under 0.55 V, read 0.554 V at ff, where Cint is 10%
       small with the MIM capacitor at bcs.
     - minor
     - The check is replaced by what it stands for: the wave stays centred and inside the range
       where stage one's open-loop gain is within 6 dB of its peak.
     - ``transfer`` prints ``stage1_centre_mv``, and ``charge_amp_gain`` prints ``out_high_v`` and
       ``out_low_v``. In CI at 5698429 the wave's centre was within 2.9 to 9.7 mV of VCMO, and
       at ff stage one swung 0.894 to 1.992 V inside a linear range of 0.858 to 2.027 V.
   * - R17
     - Nothing showed stage one's DC point beyond 70 µs, and the benches' ``.option rshunt=1e12``
       put about 1.3 pA on every node, which alone drifted the centre at 12 to 14 V/s.
     - serious
     - No bench carries a shunt. Stage one is re-centred through one parked reset period every
       256 periods (1.28 ms), the same sequence as the first normal period, and the dc_hold bench
       finds the equilibrium of the centre and of the inputs' level from two pushed starts through
       two re-centrings, with 15 pA injected into one sense input.
     - The stage1_drift and input_level rows and their mismatch rows (dc_hold, tt, ss, ff and 5
       samples): −17.6 to −14.9 mV at the corners and −17.0 to 16.5 mV over
       the samples in CI at d1285e5, with the core extracted. ``make longrun`` runs 20 ms at tt and ff (design notes, section
       Continuous operation).
   * - R18
     - At ff and 85 C, 4.65 pA flowed into each sense input with no equilibrium of their level
       shown, and the wells of the pseudo-resistors sat on CIP and CIM.
     - serious
     - No well on a sense input: the pseudo-resistors are gone, and no device has its bulk on a
       node of the DC path, so no well junction needs a diode. The DC current at 85 C is the reset
       switches' junction leakage, 4.67 pA at ff and 0.90 pA at ss on the schematic, and the
       re-centring returns the inputs to VCMO every cycle.
     - The input_level rows with 15 pA injected, three times the worst, and dc_hold at the hot
       crossings (:doc:`crossings`). The budget is in the design notes, section Continuous
       operation.
   * - R19
     - Headroom was neither gated nor run at slow transistors, 3.0 V, 85 C and the MIM capacitor
       small, and R1's check read 0.553 V at ff.
     - serious
     - The stage1_headroom row: the wave's extremes at ±0.3 pF plus the 50 mV that stage1_drift
       allows keep 100 mV from the edges of the range where the open-loop gain is within 6 dB of
       its peak. The crossing ss_hot_mimsmall is added.
     - The stage1_headroom row at tt, ss and ff: 166.1 to 172.4 mV in CI at d1285e5, core
       extracted, after charge_amp's NMOS side was widened. At ss_hot_mimsmall the figure is
       −76.6 mV, which stands in the pending list with two attempts (design notes, section
       Stage-one headroom).
   * - R20
     - The core's wiring was given by a channel router that placed tracks by first appearance:
       CIM ran beside VOP and PGP while CIP ran beside quiet nets, and Cint's halves were shrunk
       to 292.5 fF so the wiring made up the rest.
     - serious
     - The wiring comes from hand-written tables of the P half, mirrored into the M half, with CIP
       and CIM between VSS shields, and the layout script stops when the tables and the devices
       disagree or a matched pair's centroids differ. Cint's halves are 300 fF of MIM again.
     - ``layout/coupling.py`` in every ``make reduced``: the couplings from each sense input to
       the outputs, RST, RSTB and VCMFB are equal on both sides within 0.01 fF (design notes,
       section Layout).
   * - R21
     - signoff's extraction gives one device per drawn finger (380 MOS in charge_amp against 34 in
       its schematic), which took a whole-channel run from about 9 to 17 ms a time point. CI took
       2030 s and 241.5 CPU-minutes at e271687, over CI's two hours on a 2-core machine.
     - serious
     - cv_readout's benches simulate a reduced extraction: parallel fingers on the same nets as one
       finger times the kit's multiplier, shorted dummies dropped, every capacitor kept (design
       notes, section Layout). signoff/core.toml keeps signoff's own extraction.
     - The comparison of both netlists and the CPU of each bench in :doc:`ci_time`: transfer at tt
       the same to 0.0002 %FS of INL and 4 ns of settling in half the CPU, the noise estimate the
       same to 0.004 zF/√Hz, and the offset spread of the input pair 1.47 mV against 0.26 mV,
       larger as expected.
   * - R22
     - The flow's routing violations were counted by a text prefix, so an empty or reformatted
       report read as zero, and the Icarus tests skipped when Icarus was missing.
     - serious
     - ``flow/flow_figures.py`` parses every line of the routing report and fails when its markers
       and the router's ``detailedroute__route__drc_errors`` disagree or either cannot be read. A
       missing Icarus fails the tests.
     - ``tests/test_flow_figures.py`` with an empty, a reformatted and a disagreeing report, and
       ``tests/test_sar.py``.
   * - R23
     - The model benches simulated cmfb and chopper as schematics, carried their own copy of the
       transfer deck, read a missing temperature as 27 C, and gave a residual offset of
       quantisation alone and a bandwidth without the reading rate.
     - moderate
     - Both model benches name the three drawn cells, the channel run is built from
       ``benches/transfer.sp`` at run time, a missing setting is an error, and the latch, stage-one,
       sample-and-hold and buffer offsets enter the residual offset with their sigma over 10
       mismatch samples. The datasheet states the reading rate and the image rejection.
     - The model, model_blocks and model_offsets benches and their rows (design notes, section
       Model).
   * - R24
     - The noise bench folded stage one's output as white from 100 kHz, while the flicker corner
       lies near the chopping frequency.
     - moderate
     - ``benches/noise_post.py`` folds the spectrum at the hold nodes at every odd harmonic with
       the tracking window's gain, and ``make noise-split`` splits the estimate by device group.
     - The noise row at ss and 85 C: 106.5 zF/√Hz against 107.9 with the white fold, from the same
       runs at 7cff055 on signoff's extraction (design notes, section Noise).
   * - R25
     - A subthreshold pseudo-resistor limits at a few pA beyond 0.1 V, so under the ±0.5 V wave
       any difference of its two directions walks the centre with no restoring force.
     - serious
     - The pseudo-resistors are removed. The re-centring sets the centre and the inputs' level
       back at every cycle, whatever their offset, so its restoring slope is that of a full
       reset, and the centre can only walk by the sense inputs' DC current over one cycle.
     - dc_hold's cycle-map slopes, within ±0.001 at every corner and sample in CI at d1285e5 (0 for a full
       reset, 1 for none), and the failure note on the pseudo-resistors' walk
       with the runs before the change.
   * - R26
     - A 20 ms run reads "settled" on a circuit that walks at 0.2 to 0.3 V/s.
     - serious
     - ``make longrun`` prints rates per quarter of each run and per re-centring cycle, from a
       push at the start, with a 1 kHz sine and a null run that carries the wave with neither leak
       nor re-centring, and checks the cycle ends against dc_hold's equilibrium.
     - The long runs in the design notes, section Continuous operation.
   * - R28
     - Merging fingers saves at most about 90 of the 241.5 CPU-minutes, and later rows add more.
     - serious for the project
     - The channel's time points were cut as well. xtrtol of 2 or 3 from the start stopped runs of
       the stop population in the supply ramp, and xtrtol 3 after it stopped runs later on. The
       channel deck keeps trtol 1 through the ramp and resumes at 3 µs with xtrtol 2, which
       stopped none of the 48 runs over the whole deck and took a seventh off the time points
       at tt. The channel's runs start first, and CI prints each bench's CPU.
     - The per-bench CPU table in :doc:`ci_time`.
   * - R29
     - A ±1 pF imbalance spread as dC over four branches counts twice: beyond about ±0.64 pF
       the search runs out of bank.
     - moderate
     - The datasheet and the README name the one-arm form.
     - No bench applies that form.
   * - R30
     - With a substrate tie only below each row, the outer top corners of charge_amp's sinks,
       whose fingers are 18 µm wide, lie 20.8 µm from the nearest tie (drawn layout at
       14a5f68), against the 20 µm of LU.b. The kit's deck passes them, because each
       diffusion has some part in reach.
     - serious
     - Every NMOS row of charge_amp is tied at both outer ends as well as below.
     - ``make layout`` stops when any part of N+ Activ outside NWell lies farther than 20 µm from
       a substrate tie, with tests in ``tests/test_latchup.py``.
