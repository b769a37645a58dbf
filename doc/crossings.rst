Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with a cold low supply and fast transistors with a hot
high supply, each with the passives at the matching extreme. These five crossings are defined in
``signoff/cv_readout.toml`` for ``make crossings`` and judge no row:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors, MIM and HBT
   * - ss_hot
     - ss
     - 3.0 V
     - 85 C
     - wcs
   * - ff_hot_lowv
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V
     - −40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
   * - ss_hot_mimsmall
     - ss
     - 3.0 V
     - 85 C
     - resistors and HBT wcs, MIM bcs

Each block's shortest bench ran once at each crossing, on the tree of commit 5698429 with the
core extracted (``signoff sim signoff/cv_readout.toml BENCH --corner CORNER``). The noise bench
keeps its own temperature of 85 C, as its row does, so at ss_bcs it ran at 85 C.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_hot
     - ff_hot_lowv
     - ss_bcs
     - ff_wcs
   * - stage-one phase margin (worse of amplifying and reset)
     - ≥ 60°
     - 69.5°
     - 70.7°
     - 71.5°
     - 73.0°
   * - stage-one common-mode phase margin
     - ≥ 60°
     - 67.0°
     - 61.7°
     - 60.2°
     - 66.3°
   * - stage-one closed-loop bandwidth
     -
     - 1.20 MHz
     - 1.22 MHz
     - 1.39 MHz
     - 1.30 MHz
   * - stage-one open-loop gain
     -
     - 80.9 dB
     - 81.2 dB
     - 83.1 dB
     - 83.2 dB
   * - buffer phase margin
     - ≥ 60°
     - 75.6°
     - 65.3°
     - 71.3°
     - 76.3°
   * - start-up of the stage-one common mode
     - ≤ 20 µs
     - 5.98 µs
     - 5.27 µs
     - 6.27 µs
     - 4.55 µs
   * - noise estimate at 85 C
     - ≤ 150 zF/√Hz
     - 107.9 zF/√Hz
     - 103.5 zF/√Hz
     - 104.9 zF/√Hz
     - 106.8 zF/√Hz
   * - StrongARM decision after the clock
     -
     - 1.01 ns
     - 0.80 ns
     - 0.76 ns
     - 0.63 ns
   * - StrongARM sign errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - level_up and level_down delay
     - ≤ 10 ns
     - 5.4 and 0.8 ns
     - 3.9 and 0.6 ns
     - 4.6 and 0.9 ns
     - 3.1 and 0.4 ns
   * - sensitivity over ±0.3 pF (MIM at the corner's extreme)
     - reported
     - 3.013 V/pF
     - 3.640 V/pF
     - 3.665 V/pF
     - 3.025 V/pF
   * - nonlinearity over ±0.3 pF
     - ≤ 0.2 %FS at tt and ss
     - 0.033 %FS
     - 0.182 %FS
     - 0.004 %FS
     - 0.011 %FS
   * - settling of stage one to 0.1%
     - ≤ 1 µs
     - 0.740 µs
     - 0.670 µs
     - 0.630 µs
     - 0.686 µs
   * - stage-one levels at ±0.3 pF
     -
     - 0.759 to 1.664 V
     - 0.663 to 1.754 V
     - 0.664 to 1.764 V
     - 0.989 to 1.895 V
   * - centre of the stage-one wave from VCMO
     -
     - 12.1 mV
     - 8.6 mV
     - 14.4 mV
     - 2.6 mV

Two of these benches changed later and ran again at the four crossings on the tree of 6e0c6d2,
with the core from its reduced extraction. stage1_loop now loads stage one with the hold path
through the chopper and the sample-and-hold, tracking and holding, and startup times the whole
channel from the instant its supplies are valid, with the bias block and clkgen running.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_hot
     - ff_hot_lowv
     - ss_bcs
     - ff_wcs
   * - stage-one phase margin (worst of four states)
     - ≥ 60°
     - 68.7°
     - 70.0°
     - 70.7°
     - 72.2°
   * - stage-one common-mode phase margin
     - ≥ 60°
     - 66.7°
     - 61.7°
     - 60.4°
     - 66.0°
   * - stage-one closed-loop bandwidth
     -
     - 1.16 MHz
     - 1.23 MHz
     - 1.41 MHz
     - 1.26 MHz
   * - start-up after the supplies are valid
     - ≤ 20 µs
     - 1.6 µs
     - 0.3 µs
     - 0.4 µs
     - 1.6 µs

The transfer bench ran its five dC values at each crossing. The sensitivity follows the MIM
capacitor, 10% small at bcs and 10% large at wcs, as the sensitivity_mim_spread row reports at ss
and ff.

Every block works at every crossing and no row is missed. Two figures are close to their limits.
The common-mode phase margin at ss_bcs is 60.2° against 60° (60.4° with the hold path), because
slow transistors with the MIM capacitor small leave the Miller compensation of the common-mode
loop at its lowest. The
nonlinearity at ff_hot_lowv is 0.18 %FS against the 0.2 %FS that the specification sets at tt
and ss only. There the MIM capacitor at bcs makes Cint 10% small, so stage one swings 10% more,
from 0.66 to 1.75 V on a 3.0 V supply, and reaches into the edges of its linear range. Neither
is a row of its own yet.

blocks_logic, the bench of clkgen, the drivers and sar_cal alone, first gave no calibration
figure at any corner (the failure note on sar_cal never reset in the block bench). After its fix
it ran at tt, ss, ff and the four crossings on the tree of 576759d (schematic, since
the bench holds none of the drawn cells). sar_cal's comparator answers 1 while the code is 200
or less, so the search must end at 200.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_hot
     - ff_hot_lowv
     - ss_bcs
     - ff_wcs
   * - CLK to D1 delay, rising / falling (ns)
     - 251 / 245
     - 260 / 237
     - 242 / 248
     - 248 / 250
     - 204 / 207
     - 216 / 196
     - 291 / 299
   * - EX to EXB skew (ns)
     - 0.03
     - 0.01
     - 0.06
     - 0.05
     - 0.05
     - 0.01
     - 0.06
   * - stage-one reset in a calibration period, from the falling edge (µs)
     - 0.254
     - 0.262
     - 0.244
     - 0.250
     - 0.206
     - 0.218
     - 0.293
   * - PARK in a calibration period (V)
     - 0.005
     - 0.003
     - 0.006
     - 0.005
     - 0.005
     - 0.003
     - 0.006
   * - the one park, from the last decision (µs)
     - 0.50
     - 0.52
     - 0.48
     - 0.50
     - 0.41
     - 0.43
     - 0.58
   * - parked driver's highest level in that park (V), VCM
     - 1.65, 1.65
     - 1.50, 1.50
     - 1.80, 1.80
     - 1.50, 1.50
     - 1.50, 1.50
     - 1.50, 1.50
     - 1.80, 1.80
   * - excitation edge, 10 to 90 % (ns)
     - 9.8
     - 11.2
     - 8.7
     - 13.4
     - 9.9
     - 11.2
     - 8.7
   * - clkgen supply (µA)
     - 11.5
     - 8.5
     - 15.4
     - 8.0
     - 9.2
     - 7.8
     - 17.5
   * - calibration time (µs), final code
     - 49.9, 200
     - 49.9, 200
     - 49.9, 200
     - 49.9, 200
     - 49.9, 200
     - 49.9, 200
     - 49.9, 200

The parked driver never steps towards VREFP, the drivers do not park in calibration or in
normal operation, and the search ends at 200 with CAL_DONE 49.9 µs after RSTN at every corner.

Slow transistors hot with the MIM capacitor small
-------------------------------------------------

ss_hot_mimsmall is the crossing where stage one has the least room: slow transistors at 3.0 V and
85 C, where the output range of the folded cascode is narrowest, with Cint 10% small, so the wave
at ±0.3 pF is 10% larger. Its short benches first ran on the tree of b396d22 with every cell from
its schematic, before charge_amp was resized for headroom, and ran again on the tree of b512592
with charge_amp, cmfb and chopper from their reduced extraction. The benches without a drawn cell
(buffer_loop, blocks_latch and blocks_logic) ran only the first time, and nothing they simulate
changed between the two.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - b396d22, schematic
     - b512592, extracted
   * - stage-one phase margin (worst of four states)
     - ≥ 60°
     -
     - 65.9°
   * - stage-one common-mode phase margin
     - ≥ 60°
     -
     - 67.2°
   * - noise estimate at 85 C
     - ≤ 150 zF/√Hz
     -
     - 105.4 zF/√Hz
   * - buffer phase margin
     - ≥ 60°
     - 71.0°
     -
   * - start-up after the supplies are valid
     - ≤ 20 µs
     - 1.6 µs
     - 1.6 µs
   * - StrongARM decision after the clock
     -
     - 1.01 ns
     -
   * - StrongARM sign errors
     - 0
     - 0
     -
   * - level_up and level_down delay
     - ≤ 10 ns
     - 5.4 and 0.8 ns
     -
   * - sensitivity over ±0.3 pF (MIM at bcs)
     - reported
     - 3.741 V/pF
     - 3.664 V/pF
   * - nonlinearity over ±0.3 pF
     - ≤ 0.2 %FS at tt and ss
     - 0.337 %FS
     - 0.013 %FS
   * - settling of stage one to 0.1%
     - ≤ 1 µs
     - 0.757 µs
     - 0.748 µs
   * - stage-one levels at ±0.3 pF
     -
     - 0.663 to 1.784 V
     - 0.670 to 1.768 V
   * - stage-one range within 6 dB of peak gain, each output
     -
     - 0.845 to 1.565 V
     - 0.662 to 1.741 V
   * - stage-one headroom (stage1_headroom holds it at tt, ss and ff)
     - ≥ 100 mV
     - −268.6 mV
     - −76.6 mV
   * - equilibrium shift of the centre a side, nominal and 5 mismatch samples (stage1_drift)
     - ±50 mV
     -
     - −17.5 mV, −18.4 to 18.0 mV
   * - inputs' margin to the common-mode range, nominal and 5 samples (input_level)
     - ≥ 100 mV
     -
     - 1139 mV, 1137 to 1147 mV
   * - CLK to D1 delay, rising / falling
     -
     - 205 / 207 ns
     -
   * - EX to EXB skew
     -
     - 0.03 ns
     -
   * - stage-one reset in a calibration period, from the falling edge
     -
     - 0.208 µs
     -
   * - the one park, from the last decision
     -
     - 0.41 µs
     -
   * - parked driver's highest level in that park, VCM
     -
     - 1.50 V, 1.50 V
     -
   * - calibration time, final code
     - ≤ 60 µs
     - 49.9 µs, 200
     -

Every block works here, and after the resize stage one stays linear (0.013 %FS), but its
headroom misses by 177 mV. The open-loop gain stays within 6 dB of its peak from 0.662 to
1.741 V on each output, while the wave spans 0.670 to 1.768 V and the row adds 50 mV on either
side. The low edge is set by the NMOS cascodes, which need about 0.33 V across them before their
output conductance stays low. Their gates come from a strongly inverted diode whose voltage rises
when hot, and in the operating point of the transfer deck's open-loop stage one (schematic,
b396d22) the fold nodes rose from 0.380 V at ss to 0.515 V here. The attempts so far are in the
design notes, section Stage-one headroom, and the figure stands in ``signoff/pending``.

The equilibrium of the centre and of the inputs' level ran at the three other hot crossings as
well, on the tree of b512592 with the core extracted, each with 15 pA injected into one sense
input and with the nominal run and five mismatch samples.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_hot
     - ff_hot_lowv
     - ff_wcs
   * - equilibrium shift of the centre a side, nominal
     - ±50 mV
     - −14.4 mV
     - −17.5 mV
     - −14.5 mV
   * - the same over 5 mismatch samples
     - ±50 mV
     - −15.3 to 14.9 mV
     - −18.7 to 18.3 mV
     - −15.7 to 15.2 mV
   * - inputs' margin to the common-mode range, nominal
     - ≥ 100 mV
     - 1128 mV
     - 1038 mV
     - 1264 mV
   * - DC current into each sense input (the models' own)
     -
     - 0.90 pA
     - 1.35 pA
     - 2.26 pA
