cv_readout design
=================

Signal path
-----------

The sensor and its reference branches form a bridge between the excitation outputs VDP and VDM
and the sense inputs CIP and CIM. Each branch is 5 pF ± dC/2, with 5 pF of parasitic capacitance
from each sense input to ground, so the capacitance on each arm stays 10 pF whatever dC is. VDP
and VDM are antiphase square waves between VREFP = VDD/2 + 1 V and VREFN = VDD/2 − 1 V at
200 kHz, so Vex = 1 V.

At every excitation edge a charge of ±2·Vex·dC enters each sense input in antiphase. charge_amp
integrates it on Cint = 0.6 pF, so each output steps by 2·Vex·dC/Cint. A rise of CIP drives VON
down. The differential stage-one output is a 200 kHz square wave whose amplitude about its mean
is 2·Vex·dC/Cint, which is 3.33 V/pF. The chopper swaps polarity at every excitation edge, the
sample-and-hold takes the result in a 250 ns window just before each edge, and two Miller
followers drive OUTP and OUTM. A reading is the mean of the two held phases of one period, which
removes the ripple of ± the stage-one offset that the chopper leaves.

The wave is centred on VCMO only if stage one leaves reset with no charge on its bridge. The
drivers are therefore parked at VCM in the reset that precedes the first normal edge, and that
edge is a half step. Between resets nothing but Cint holds stage one's charge, so sar_cal repeats
that sequence once every 256 excitation periods (1.28 ms): one period ends in a reset and the next
starts parked with a half step. The sample-and-hold keeps its previous sample through the one
window that falls inside the reset (section Continuous operation).

Timing
------

clkgen derives everything from CLK with two current-starved delays of 250 ns (D1 and D2). sar_cal
registers its decisions on the rising edge of CLK. A calibration period drives the bridge exactly
as normal operation does, so the search nulls the same charge that a reading sees.

.. list-table::
   :header-rows: 1

   * - time after CLK rise
     - calibration period
     - first normal period, and each first period after a re-centring
     - normal operation
   * - 0
     - sar_cal registers a decision and applies the next trial code, stage one in reset
     - RSTREQ falls, the drivers park at VCM, stage one in reset, the sample-and-hold holds
     - sample-and-hold tracks
   * - 0.25 µs (D1 rises)
     - reset released
     - reset released
     - sample-and-hold holds
   * - 0.50 µs (D2 rises)
     - VDP rises by 2·Vex
     - VDP rises by Vex from VCM, the chopper swaps
     - VDP rises by 2·Vex, the chopper swaps
   * - 2.50 µs (CLK falls)
     - StrongARM decides on VOP and VON
     - sample-and-hold tracks
     - sample-and-hold tracks
   * - 2.75 µs
     -
     - sample-and-hold holds
     - sample-and-hold holds
   * - 3.00 µs (D2 falls)
     - VDP falls by 2·Vex, stage one in reset
     - VDP falls by 2·Vex, the chopper swaps
     - VDP falls by 2·Vex, the chopper swaps

The clock signals are EX = D2, SH = (CLK xor D1) and not (CALL and not D2), LCLK = not CLK and
CALEN, RST = CALL and not (D1 or D2) and PARK = CALL and not RSTREQ and not D2. RSTREQ is
sar_cal's reset request, high through calibration and in the last period of every re-centring
cycle. CALL is RSTREQ level-shifted and latched on the rising edge of D2, so a change of the
request at a CLK edge takes effect only from the next excitation edge. PARK is therefore high only
between the CLK edge at which the request falls and the next excitation edge, and the drivers leave
VCM exactly when EX rises. The sample-and-hold's window at the CLK rise after a reset period finds
stage one still in reset, so CALL and not D2 closes it, and both signals change 0.25 µs away from
either window's edges. The latch is clocked only while CALEN is high, so it never kicks stage one
during a re-centring period.

Calibration
-----------

The trim bank puts 255 units of 10 fF on CIP in binary groups, one cap_cmim per bit sized to
exactly 2^k units with its perimeter term. An active group's bottom plate follows VDM and an idle
one rests on VCM. Arm M carries 128 units driven from VDM and 127 units resting on VCM, so both
sense inputs see 2.55 pF of bank. With a one-arm imbalance δ from VDP to CIP, the full step of a
calibration period gives

    VOP − VON ≈ 2·Vex·(δ − (N − 128)·10 fF)/Cint

for code N, so the bank balances δ from −1.28 pF to +1.27 pF near N = 128 + δ/10 fF. The
StrongARM gives 1 when VOP is above VON, which means N is still too small, and sar_cal keeps the
bit under trial. Stage one clips beyond about 0.33 pF of residual, which only the sign has to
survive. sar_cal holds the mid code 1000_0000 in reset, releases through a two-flop synchroniser
on CLK, and resolves one bit per period. CAL_DONE rises on the edge that registers bit 0, at
most ten periods (50 µs) after RSTN rises.

Because the calibration steps are the normal steps, the null no longer depends on VCM. VCM only
sets the centre of the first normal edge and the rest level of idle units, and the channel bench
runs with VCM 10 mV below the midpoint of VREFP and VREFN.

The search lands about 6.5% beyond δ/10 fF. For example, δ = +0.6 pF ends at N = 192, where the
ideal bank gives 188. The cause is the common-mode step of the sense inputs. The 1.28 pF of
mid-code bank on each arm is driven from VDM, so every excitation edge moves both sense inputs by
about 130 mV against the 2 V step (2 V × 1.28 pF over the 19.5 pF or so on each sense input). A one-arm imbalance also makes arm P larger than arm M by δ,
and that common-mode step on the extra δ is a differential charge of δ·130 mV, which adds to the
δ·2 V that the search cancels. The bank cancels the sum, so the residual offset after calibration
is unaffected, but the code, and the offset before trim taken from it, read 6.5% high. The
transfer bench at dC = 0 and code 128, where the arms are equal, shows no such offset. A 1.28 pF
twin from VDP on each arm would cancel the common-mode step at the cost of about 6% more noise,
and we have not added it.

The offset before trim is taken from the search result, because stage one clips in calibration:
it is the residual offset after calibration plus (N − 128) × 5 fF of dC.

``make sar`` runs sar_cal in Icarus with its comparator answered from the model's calibration
equation, sampled at the falling edge of CLK as the StrongARM does. The testbench checks the final
code against the model for every code, both clamped ends and 200 random imbalances and latch
offsets, with CAL_DONE on the tenth rising edge after RSTN is released at six phases of CLK and
again after a second reset. Each case also moves range_sel in one of ten ways, at six phases of
CLK: held, toggled through calibration, changed late in calibration, changed in normal operation,
changed back before or after the request, pulsed between two edges, and changed next to a
re-centring period. After every edge rst_req and range_hi are compared with the intended sequence
(range_hi low through calibration and moving only at the edge that ends a reset period, one
reset period per change, the count starting again after it, the 256-period cycle), and a second
instance with a cycle of 6 periods runs on the same pins. A reset test starts with every input
unknown, range_sel included, and counts unknown outputs once RSTN has been asserted.

Continuous operation
--------------------

Between resets only Cint holds stage one's charge, so a reading stays valid only as long as
nothing moves that charge. We first used subthreshold pseudo-resistors across Cint. They limit at
a few pA beyond about 0.1 V, and the wave puts ±0.5 V across them, so in each half period their
current hardly depends on where the centre sits. Any difference between the two directions (the
±69 mV common-mode step at the sense inputs, the replicas' mismatch, leakage) then walked the
centre with nothing to stop it short of the linear range's edge, and their wells sat on the sense
inputs. The failure note on the pseudo-resistors' walk has the runs.

The design now re-centres stage one instead. sar_cal raises RSTREQ for one period in every 256
after calibration, and clkgen turns that into exactly the sequence that ends calibration: stage
one is reset from the falling edge at 3.0 µs, the drivers park at VCM from the next CLK rise, and
the first edge at 0.5 µs is a half step, so the wave starts centred again. Only the sample-and-hold
window at that CLK rise falls inside the reset, and clkgen keeps it closed, so OUTP and OUTM hold
the previous sample for one extra half period every 1.28 ms. The latch stays idle throughout.

We chose this over a servo on the period-averaged centre or a switched-capacitor resistor because
it needs no new analog block and no conductance across Cint at all. The wave does not droop within
a half period, so the gain is the same as in the 70 µs benches, and the re-centring erases any
offset, whatever its size, in one step. The centre can only walk by the sense inputs' DC current
over one cycle. Its cost is the one held sample in 512, an error of about 2π·f·2.5 µs of the
signal in that sample (1.6 % of a full-scale 1 kHz sine, in one sample of 512).

No device has its bulk on a sense input or on any other node of the DC path. The only DC current
into CIP and CIM is the junction leakage of the reset switches. At 85 C it is:

.. list-table::
   :header-rows: 1

   * - source
     - ff, 3.6 V
     - ss, 3.0 V
   * - drain junctions of the reset switch's PMOS half (XMSP1, XMSP2) in the VDD well
     - +4.72 pA
     - +0.94 pA
   * - drain junctions of the reset switch's NMOS half (XMSN1, XMSN2) to the substrate
     - −0.06 pA
     - −0.04 pA
   * - input pair gates, Cint, bridge and bank (MIM)
     - below 0.01 pA
     - below 0.01 pA
   * - total into each sense input
     - +4.67 pA
     - +0.90 pA

These come from DC operating points of the charge_amp schematic with the sense inputs and
outputs held at 0.4·VDD and each switch half taken out in turn (commit 196d182). The schematic
gives the switches the junction areas that the kit computes from their widths. The extraction's
drawn areas are smaller, and dc_hold's own operating point of the same kind gives 2.26 pA at ff
and 0.90 pA at ss_hot (b512592, reduced extraction). The dc_hold bench injects 15 pA, three times
the schematic's worst total, all into one sense input, which is the worst case for the centre.
At 15 pA the centre walks 11 to 14 V/s a side, about 15 to 18 mV over a cycle, against the row's
50 mV (dc_hold in CI at d1285e5 and at the hot crossings at b512592, reduced extraction).

``dc_hold`` runs stage one alone (bias, drivers, charge_amp, cmfb, the trim bank at code 128,
chopper and sample-and-hold) with the bridge at a sustained +0.3 or −0.3 pF and the 15 pA, and no
shunt on any node. Its clocks, reset and park are sources with clkgen's timing. After a reset and
a parked start, a 100 ns charge pulse pushes the centre by about 100 mV a side and the inputs by
about 100 mV; the run goes through a re-centring, is pushed the other way, and goes through a
second one. Each re-centring maps the centre before it onto the centre before the next one, one
cycle later, from the rate read over the three periods after it. The equilibrium is the fixed
point of that map, and its slope shows the restoring force (0 for a full reset, 1 for none, which
reads as no equilibrium). stage1_drift takes the worse of the equilibrium's two ends a side, and
input_level the least distance of the inputs' two levels at either end from the range over which
the open-loop gain of charge_amp stays within 6 dB of its peak, found from a sweep of the input
common mode in the same bench. A run with clkgen in place of the sources (schematic, at 196d182) moved the centre by
another 4 to 11 V/s at ±0.3 pF with no leak, depending on the time step, and by 2.2 V/s at reltol
1e-5, so that share is the solver's. clkgen drives only gates of stage one, so it adds no DC current.

``make longrun`` runs the same circuit, with the bank as its capacitors and the hold path as 4 pF,
for 20 ms at tt and ff, at +0.3 and −0.3 pF with the leak and a push at the start, with a 0.3 pF
sine at 1 kHz, and a null run with the wave and neither leak nor re-centring, which only the solver
and the models' own leakage can move. It prints rates, and checks the cycle ends of the ±0.3 pF
runs against dc_hold's equilibrium at the same corner. ``--before`` leaves the re-centring out, for
the netlist before it.

The runs below are ``make longrun`` at 17ccd37, 20 ms each, with
charge_amp, cmfb and chopper from their reduced extraction. The cycle rate is the worst over the
15 re-centring cycles, and the cycle end is the centre a side in the last period before a request,
as the mean over the cycles after the first; the first cycle starts from the push.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ff (3.6 V, 85 C)
   * - +0.3 pF, 15 pA into CIP, pushed 100 mV: rate in each cycle
     - 12.42 V/s
     - 13.72 V/s
   * - the same: cycle end, first cycle and the mean of the rest
     - 114.6 mV, 15.72 mV
     - 127.0 mV, 17.39 mV
   * - dc_hold's equilibrium at the same corner, +0.3 pF
     - 15.65 mV
     - 17.40 mV
   * - −0.3 pF, 15 pA into CIM, pushed −100 mV: cycle end, the mean after the first
     - −15.74 mV
     - −17.40 mV
   * - dc_hold's equilibrium at the same corner, −0.3 pF
     - −15.91 mV
     - −17.63 mV
   * - 0.3 pF sine at 1 kHz, 15 pA into CIP: rate in each cycle, worst cycle end
     - 12.38 V/s, 15.76 mV
     - 13.72 V/s, 17.46 mV
   * - null run (+0.3 pF, no leak, no re-centring): rate over each quarter
     - 0.032 to 0.033 V/s
     - below 0.001 V/s
   * - null run: centre at the start and after 20 ms
     - −0.008 mV, 0.64 mV
     - −0.010 mV, −0.005 mV

The pushed start is gone after the first re-centring, every later cycle repeats the one before
it within 0.02 mV, and the 20 sine cycles do not change the walk. The long runs' cycle ends agree
with dc_hold's equilibrium within 0.23 mV. The null run shows that the solver and the models'
own leakage move the centre by at most 0.033 V/s, under 0.3 % of the walk that the injected leak
gives. Before the re-centring the same bench walked for the whole 20 ms (the failure note on the
pseudo-resistors' walk).

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - bias
     - 10 µA NMOS diode at IBIAS, PMOS mirrors giving 10 µA into each block's own diode, and
       VCMO = 0.4·VDD from five equal rhigh units with 2 pF of cap_cmim
   * - charge_amp
     - folded cascode with a PMOS input pair, 0.6 pF Cint per side in two halves, reset
       transmission gates, a load cap_cmim per output and the Miller capacitors of the
       common-mode loop
   * - cmfb
     - two PMOS pairs comparing VOP and VON with VCMO, driving the gates of the folding sinks
   * - exc_driver
     - one PMOS to VREFP and one NMOS to VREFN, each with its own NAND or NOR gate drive, and a
       transmission gate to VCM
   * - chopper, sample_hold
     - transmission gates, and 4 pF of cap_cmim per side in the sample-and-hold
   * - out_buffer
     - two-stage Miller follower with a PMOS input pair and RC compensation
   * - strongarm
     - StrongARM latch with inverters into a NAND set-reset latch
   * - trim_bank
     - one cap_cmim per bit and per arm-M group with bottom-plate transmission gates, written by
       ``cells/trim_bank.py``
   * - clkgen
     - two current-starved delays, a transmission-gate flip-flop for CALL on RSTREQ and static
       gates
   * - level_up, level_down
     - cross-coupled shifter from VDDD to VDD, and two inverters from VDD to VDDD

Verification
------------

The benches under ``benches/`` are run by ``signoff run signoff/cv_readout.toml`` at the corners
of the locked limits. ``transfer`` holds the code at 128 and reads the held output at dC of
−0.3, −0.15, 0, +0.15 and +0.3 pF, each a run of its own after one calibration-like period and
the parked reset before the first normal edge. The dC is set inside that parked window, through bench capacitors whose bottom plates move from the mean
of VDP and VDM towards one of them, so the five runs of a corner share one start-up.
``channel`` runs the whole circuit with sar_cal in Icarus through d_cosim, from reset release
through calibration to a readout of a 0.2 pF step in dC. ``dc_hold`` finds where the wave's
centre and the sense inputs' level settle under the re-centring (section Continuous operation).
``noise`` estimates the input-referred
noise from .noise, and ``stage1_loop`` and ``buffer_loop`` give the phase margins. stage1_loop
loads stage one as the channel does, with the hold capacitors behind the chopper and the
sample-and-hold and the buffers after them, and takes the worst margin of four states: amplifying
or in reset, each with the sample-and-hold tracking or holding. ``startup`` runs the whole
cv_channel from a 1 µs ramp of the supplies, references and IBIAS, with the bias block and clkgen
running and sar_cal held in reset, and times stage one's output common mode and VCMO to within
1 % of their final values from the instant the ramp ends. It reads both outside the microsecond
after each clock edge, where the reset switches kick the common mode. The whole-channel benches
start from zero and ramp the supplies, because the operating point of the whole channel does not
converge, and no bench puts a shunt resistance on its nodes.

The channel bench drives CLK from a PWL source with every corner written out. A PULSE clock put
one breakpoint a rounding error from the present time at its fourth rising edge, and ngspice
stopped there (``doc/failures/timestep_too_small.rst``). ``make stoprate`` counts such stops
over 24 mismatch seeds at tt and ss.

Stage-one headroom
~~~~~~~~~~~~~~~~~~

A reading is linear only while both stage-one outputs stay where the amplifier still has most of
its gain. We take that range as the outputs' levels at the two edges of the region where the
open-loop differential gain is within 6 dB of its peak, and the headroom as the least distance
from the wave to those edges. The transfer deck finds the range at its own corner before its
transients. A second charge_amp, in open loop with its inputs at 0.4·VDD and its output common
mode held there by a servo on the sink gates, is swept over ±0.5 mV of differential input in
4 µV steps. The post script takes the slope of VOP − VON between the points, walks out from the
peak to where the slope falls 6 dB, and reads each output at both edges. The wave's extremes are
taken on each output over the two held phases at dC = ±0.3 pF. Each is widened by 50 mV, which is
the limit of the stage1_drift row on the equilibrium shift of the wave, because benches share no
results. The headroom is the least of the four distances (each output, high and low), and the
stage1_headroom row holds it at 100 mV or more at tt, ss and ff. The open-loop instance is
unpowered through the transients, and the whole run at tt took 309.6 CPU-seconds against 306.7
without the sweep (schematic).

The figures below come from ``signoff sim`` of the transfer bench, first at b396d22 with every
cell from its schematic, and then on the reduced extraction in the CI run at d1285e5 and, for the
crossing, at b512592. ss_hot_mimsmall is the crossing of slow transistors, 3.0 V, 85 C and the
MIM capacitor small (:doc:`crossings`).

.. list-table::
   :header-rows: 1

   * - corner
     - wave at ±0.3 pF, both outputs
     - range within 6 dB of peak gain, both outputs
     - headroom
   * - tt, before the resize (schematic)
     - 0.813 to 1.836 V
     - 0.764 to 1.884 V
     - −2.0 mV
   * - ss, before the resize (schematic)
     - 0.743 to 1.673 V
     - 0.663 to 1.747 V
     - 23.1 mV
   * - ff, before the resize (schematic)
     - 0.876 to 2.011 V
     - 0.858 to 2.027 V
     - −34.8 mV
   * - ss_hot_mimsmall, before the resize (schematic)
     - 0.663 to 1.784 V
     - 0.845 to 1.565 V
     - −268.6 mV
   * - tt (extracted)
     - 0.826 to 1.816 V
     - 0.602 to 2.039 V
     - 172.4 mV
   * - ss (extracted)
     -
     -
     - 166.1 mV
   * - ff (extracted)
     -
     -
     - 166.7 mV
   * - ss_hot_mimsmall (extracted)
     - 0.670 to 1.768 V
     - 0.662 to 1.741 V
     - −76.6 mV

Because the sweep is differential with the common mode held, each output's range is symmetric
about VCMO, and both of its edges are set by the NMOS side, the cascode of whichever output is
low. The hv NMOS cascode needs about 0.33 V across it before its output conductance stays low,
and it stood on fold nodes at 0.38 to 0.52 V, which the folding sinks needed because they were
close to the edge of saturation themselves. The fold nodes are highest when hot, because the
diode that biases the cascode gates is strongly inverted and its voltage rises with temperature.

The mend widens the NMOS side. The sinks are twice as wide at the same length, which lowers
their saturation voltage, the cascodes three times as wide, and the cascode-bias diode twice as
wide, which puts the fold nodes near 0.4 V. The wider sinks load the common-mode loop's Miller
node more, so its capacitors grew from 2.6 to 3.1 pF. The open-loop gain went up (84.1 to 84.3 dB
on the block alone) and the nonlinearity at the crossing fell from 0.34 to 0.013 %FS. The
stage1_loop margins moved from 71.3 to 69.0° (differential) and from 61.7 to 66.0° (common mode)
at their worst, and the noise estimate from 106.7 to 109.0 zF/√Hz (CI at 2a0a547 against
d1285e5).

The crossing still misses, by 177 mV. Two attempts are recorded. Sizing the NMOS side took it
from −268.6 to −98.6 mV on the schematic and to −76.6 mV on the extraction, and going further
dropped the open-loop gain below 80 dB. A study on the
schematic at b396d22 with the resized charge_amp and the common-mode loop's reference moved from
0.40 to 0.47 to 0.48·VDD gave about 60 to 66 mV, because the PMOS side then runs out of room as
well. At this crossing the wave is 10 % larger than at ss while the output range is at its
narrowest, so the next attempt needs an output common mode set apart from the sense inputs'
level, or an output stage with more swing. The figure stands in the pending list.

Noise
-----

Stage one sets the noise. At 300 kHz the input pair and the folding sinks give nearly all of
it, thermal and flicker in about equal parts, and half of the integrated noise at the hold
capacitors lies between 100 kHz and 1.3 MHz. A larger load capacitor alone helps little, since
it only trims the upper half. The sinks were therefore made 4 µm long at the same width, which
halves their transconductance and their flicker, and the load grew from 10.6 to 12.2 pF. The
longer sinks load the common-mode loop's Miller node, so its capacitors grew from 1.9 to 2.6 pF
to keep the common-mode phase margin above 60° at ff. On the schematic this took the noise
estimate at ss and 85 C from 136.3 to 121.7 zF/√Hz, at the cost of settling (0.61 to 0.72 µs,
worst at ff) and of closed-loop bandwidth (1.2 MHz at ff), with the same supply current
(``signoff sim`` runs at b8ef619). Extraction adds about 0.3 pF to each sense input and each
output, which lowers the bandwidth further. In CI at 5698429, on the extracted core, the
estimate was 107.9 zF/√Hz, settling 0.65 to 0.66 µs and the supply current 1.92 mA at tt.
All of these estimates folded stage one's noise as if it were white, which the next part
replaces.

Folding to the baseband
~~~~~~~~~~~~~~~~~~~~~~~

The noise row is an estimate from .noise. The noise bench holds the chopper straight and the
sample-and-hold tracking, takes the differential density S(f) at the hold capacitors from 1 kHz
to 10 GHz, and ``benches/noise_post.py`` folds it to 1 kHz the way the channel's clocks do.

The sample-and-hold tracks for 250 ns after each CLK edge (SH = CLK xor D1) and holds for the
other 2.25 µs of the 2.5 µs sample period. The chopper swaps at the excitation edge, 250 ns
after a window closes, so it is constant during every window and its sign alternates from one
sample to the next. The hold capacitors therefore see the sequence (−1)^n·x(t_n) of stage
one's output noise x, and not a continuously chopped waveform. The weights (2/πk)² of a square-wave chopper belong to a
continuous readout. After the sampler, stage one's density at every odd multiple of 200 kHz
reaches the baseband with the same weight.

The held node follows stage one during the window, so its mean over a sample period is
(1 − r)·x(t_n) plus r times the mean of x over the window, with r = 250 ns / 2.5 µs. A
component at f passes this mean with the power gain

    G(f) = abs(1 − r + r·sinc(f·τ)·exp(−jπ·f·τ))²,   τ = 250 ns,

which is 1 at low frequencies and falls to 0.81 where the window averages the component out.
The held node's density at 1 kHz is then

    S_held = Σ over odd k of G·S(k·200 kHz − 1 kHz) + G·S(k·200 kHz + 1 kHz),

with G taken at each image. The sum runs up to 10 GHz and takes S as linear in log f between
the sweep's 20 points per decade. The buffers follow the hold and are neither chopped nor
sampled, so their own density at 1 kHz adds in power (from the bench's quiet buffer, counted
twice for the two sides). The estimate is the total
over the sensitivity from the bench's .ac at 20 kHz. ``tests/test_noise_post.py`` holds the sum
against the same chopping, tracking and holding worked out in time for a single-pole spectrum,
and the two agree to 0.1 %.

Stage one's own noise below 100 kHz never reaches the baseband. At ss and 85 C it is
1.47 µV/√Hz at the hold nodes at 1 kHz, mostly flicker. The chopper moves it to 199 and
201 kHz, where the mean of a reading's two held phases has its null. The switches carry no DC
current, so what they add after the chopper is white, and it folds the same whether we count it
as chopped or only sampled.

Two approximations remain. The spectrum is taken with the hold capacitors on stage one's
output, as they are during the 250 ns before each sample. For the rest of the period stage one
drives its 12.2 pF load alone and its wideband noise is somewhat larger. With the hold
capacitors on, its closed-loop bandwidth at ss and 85 C is 1.20 MHz (``stage1_loop`` at
6961cc9, extracted), a time constant of 133 ns, so all but about 2 % of the difference in
variance has settled when the window closes. The fold also uses the nominal window of D1, and 50 ns more or less of it
moves the estimate at ss and 85 C by about 1.5 zF/√Hz. The model (section Model) folds stage
one the same way, but without G, and it counts the whole 2kT/Ch of each hold capacitor.

The table compares the new fold with the earlier one on the same runs (``signoff sim
signoff/cv_readout.toml noise`` at 7cff055, at the row's 85 C, with charge_amp, cmfb and
chopper extracted unless marked). The earlier estimate integrated S from 100 kHz to 10 GHz and divided
by 200 kHz, and the bench still prints it as ``noise_white_zf_rthz``.

.. list-table::
   :header-rows: 1

   * - run
     - stage one at the hold nodes, folded
     - estimate (``noise_zf_rthz``)
     - earlier white fold
   * - ss, 85 C
     - 310.0 nV/√Hz
     - 106.5 zF/√Hz
     - 107.9 zF/√Hz
   * - tt, 85 C
     - 333.6 nV/√Hz
     - 104.0 zF/√Hz
     - 105.7 zF/√Hz
   * - ss, 85 C, schematic
     - 359.2 nV/√Hz
     - 118.7 zF/√Hz
     - 120.1 zF/√Hz

Summing the images at the odd harmonics instead of the integral raises stage one's folded
density at ss and 85 C from 314.3 to 326.3 nV/√Hz. The images lie 400 kHz apart, and the
integral from 100 kHz gave the first of them only 300 kHz of band. Starting it lower would not
have helped, because it would have counted stage one's flicker below 100 kHz, which the chopper
moves away. The window's gain G takes the density back to 310.0 nV/√Hz, so the estimate moves
down by 1.3 %. On the reduced extraction of the core the row read 106.7 zF/√Hz in CI at 2a0a547, and 109.0 zF/√Hz at d1285e5 after stage one was resized.

The bench holds stage one amplifying with no reset, where nothing but Cint holds the sense
inputs. For the operating point it puts 10 GΩ across each Cint, which gives the level a reset
leaves. Its corner lies at 26 Hz and its current noise of 1.4 fA/√Hz is far below the amplifier's
at the images, and the operating point now converges by gmin stepping.

Contributions
~~~~~~~~~~~~~

``make noise-split`` runs the noise bench at ss and 85 C and ``benches/noise_split.py`` folds
each device's own spectrum with the same weights. It sorts stage one's devices by their gate
and channel nets, not their names, so the extraction and the schematic split alike. The table
comes from that run at 5301e25 with charge_amp, cmfb and chopper extracted. Each group's
"alone" figure is its density over the sensitivity as if nothing else were there, and the
shares of power add up to the estimate of 106.3 zF/√Hz.

.. list-table::
   :header-rows: 1

   * - group
     - at the hold nodes
     - alone
     - share of power
     - flicker in the group
   * - input pair
     - 237.4 nV/√Hz
     - 79.2 zF/√Hz
     - 55.6 %
     - 15 %
   * - folding sinks
     - 147.3 nV/√Hz
     - 49.2 zF/√Hz
     - 21.4 %
     - 16 %
   * - PMOS current sources above the cascodes
     - 80.6 nV/√Hz
     - 26.9 zF/√Hz
     - 6.41 %
     - 26 %
   * - buffers, their own noise at 1 kHz
     - 76.9 nV/√Hz
     - 25.7 zF/√Hz
     - 5.83 %
     - 91 %
   * - sample-and-hold switches
     - 57.0 nV/√Hz
     - 19.0 zF/√Hz
     - 3.21 %
     - 0
   * - chopper switches
     - 56.7 nV/√Hz
     - 18.9 zF/√Hz
     - 3.17 %
     - 0
   * - buffers, back through their input capacitance
     - 56.6 nV/√Hz
     - 18.9 zF/√Hz
     - 3.16 %
     - 0
   * - drivers, trim bank and latch
     - 31.3 nV/√Hz
     - 10.5 zF/√Hz
     - 0.97 %
     - 0
   * - bias cell and VCMO divider
     - 12.2 nV/√Hz
     - 4.1 zF/√Hz
     - 0.15 %
     - 0
   * - cascodes
     - 9.1 nV/√Hz
     - 3.0 zF/√Hz
     - 0.08 %
     - 23 %
   * - series resistance of the MIM capacitors
     - 4.3 nV/√Hz
     - 1.4 zF/√Hz
     - 0.02 %
     - 0
   * - bench sources, with the operating point's 10 GΩ
     - 3.5 nV/√Hz
     - 1.2 zF/√Hz
     - 0.01 %
     - 0
   * - reset switches, common-mode feedback, stage-one bias, tail source
     - 1.5 nV/√Hz
     - 0.5 zF/√Hz
     - under 0.01 %
     -

Stage one's input pair, sinks and PMOS current sources give 83 % of the power, and after
folding it is mostly thermal noise, because the images reach far above the flicker corner. A
further cut of flicker in stage one would buy little. The buffers' own noise is flicker and
counts fully, since nothing chops it. The hold capacitors' kT/C is the noise of the chopper
and sample-and-hold switches, 80.4 nV/√Hz together. That is less than the 111 nV/√Hz of
2·(2kT/Ch)/400 kHz for Ch = 4 pF, because stage one's 12.2 pF load sits in series with each
hold capacitor for the switches' noise and the window's gain takes its share off. The buffers'
input pairs also feed some of their own noise back onto the hold nodes, which the bench sees
while tracking.

Noise of single devices
~~~~~~~~~~~~~~~~~~~~~~~

The ``noise_sources`` bench (``make blocks``) checks the kit's noise of the devices that an
estimate could silently lose. It takes each device's short-circuit current noise from .noise
and divides it by 4kT·Re(Y), with Y from .ac. The rhigh unit of the VCMO divider has 0.66 V
across it, as in the divider. The switch halves are those of the chopper and the
sample-and-hold, fully on. The runs were made at 7cff055, and the bench's pseudo-resistor
checks have gone with the pseudo-resistors:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 27 C
     - ss, −40 C
     - ss, 85 C
     - ff, 85 C
   * - rhigh unit
     - 69.0 kΩ
     - 100.4 kΩ
     - 75.4 kΩ
     - 45.3 kΩ
   * - rhigh noise over 4kT/R at 1 MHz
     - 1.033
     - 1.030
     - 1.026
     - 1.041
   * - rhigh noise over 4kT/R at 1 kHz (its flicker)
     - 18.5
     - 16.9
     - 14.5
     - 22.8
   * - switch halves, noise over 4kT·G at 1 MHz
     - 1.005 to 1.014
     - 1.000 to 1.011
     - 1.002 to 1.016
     - 1.005 to 1.015

Every ratio is near 1, and the resistor's excess at 1 MHz is the tail of its flicker. No
switch half gives negative noise, and in the noise bench's own run at ss and 85 C no device of
the channel has a negative density at any frequency. The rhigh divider makes noise of the
expected size in the channel too, but little of it reaches the estimate, because it is common to
both sense inputs.

Model
-----

``model/cv_model.py`` computes the channel's figures from a few block parameters, and the model
bench (``benches/model_bench.py``, the ``model`` command of ``signoff/cv_readout.toml``) measures
those parameters at the corner it runs at. The bench then runs the transfer deck itself at
dC = ±0.3 pF and compares the two sensitivities. It reads ``benches/transfer.sp`` when it runs,
keeps one dC value in each of two runs, and puts the corner's header and the model's cells in
place of the deck's cell include, so the channel run always has the transfer bench's options and
step limit. If the include, the loop over dC, its ``alterparam`` or file name, or ``.control``
is not found exactly once, the bench stops with an error. Its former copy of the deck limited
the step to 2 ns. With the deck's own 5 ns, each channel transient at tt takes 7385 time points
instead of 12860, and the whole bench 252 instead of 361 CPU-seconds (``signoff sim`` at
7f7fe54 and at e271687, on a shared machine). We use the model to see which block sets a
figure, and the comparison catches a block change that the model no longer describes.

Every deck of the model takes charge_amp, cmfb and chopper from the netlist that signoff hands
the bench, which is their extraction because the benches name the three cells, and the other
cells from their schematics. The bench refuses a netlist that does not define all three.

The held sensitivity is

    S = 2·Vex/Cint · 1/(1 + 1/(A·β)) · Gsh · Gbuf,   β = Cint/(Cint + Csense)

where Csense is everything else on a sense input: 10 pF of bridge branches, 5 pF of parasitic
capacitance, the 2.55 pF trim bank, the input pair and the wiring. Gsh is the gain of the
chopper and the sample-and-hold, which is slightly above 1 because the channel charge of the
switches depends on the signal. Gbuf is the gain of the buffers. Cint is measured from the
drawn layout at the corner, so S follows the MIM capacitor's spread. The gain error is S against
2·Vex/Cint at the same corner.

The other figures are formed as follows.

* Residual offset. The search lands on the largest code whose residual the latch still calls
  positive, and a reading sees the same one-arm residual, worth half as much dC. With no offsets
  the residual lies between zero and half an LSB of dC (5 fF). The latch compares stage one's
  output with its threshold Vlatch, but once the calibration reset is released stage one already
  stands at a level of its own, Vrel (its input offset and the reset switches' charge), which
  the reading later chops away. The search therefore leaves (Vlatch − Vrel)·Cint/(2·Vex) of
  one-arm charge beyond its quantisation, and half of that appears in the reading. The sample-and-hold and the
  buffers come after the chopper, so their offsets (Vsh and Vbuf) stand in both held phases and
  add (Gbuf·Vsh + Vbuf)/S to every reading. Calibration cannot remove them, because the latch
  reads stage one. The common-mode step of the sense inputs, k = 1.28 pF of bank over
  Cint + Csense (about 6.4 %), moves the code but not the residual. The model gives the lowest
  and highest residual over one-arm imbalances of ±1 pF, and the worst of the two.
* Ripple. The chopper turns stage one's output offset into ± that offset at 200 kHz, and the
  hold capacitors droop between samples. Both are gone once the two held phases are averaged.
* Noise. Stage one's input noise en² = ew²·(1 + fk/f) appears at its output with the noise gain
  1/β under the closed-loop pole fcl. Chopping, sampling at 400 kHz and holding bring its density
  at every odd multiple of 200 kHz to the baseband, S0 = 2·Σ Sout((2k+1)·200 kHz). The kT/C of
  the two hold capacitors adds 2·(2kT/Ch)/400 kHz, and the two buffers add their own density at
  1 kHz. The sum over the sensitivity gives the input-referred estimate.
* Bandwidth. A reading is a zero-order hold of samples at fs = 400 kHz averaged over the two
  held phases of one period, |sinc(f/fs)·cos(π·f/fs)| = |sinc(2f/fs)|, which is 3 dB down at
  88.6 kHz. Stage one and the buffers add a pole each, far above, so the bandwidth is the
  average's and hardly moves between corners.
* Images. One reading comes per excitation period, so readings come at 200 kHz and their
  Nyquist frequency is 100 kHz. A component of dC at 200 kHz − f folds onto f, and the model's
  image rejection is the reading's response at f over its response at 200 kHz − f, the nearest
  and largest image. The average rejects the image of 25 kHz by 17 dB but that of the 88 kHz
  band edge by only 2 dB, and none at 100 kHz. Where the sensor moves above a few tens of kHz,
  those images land in the band of the readings.

The sensitivity and the noise referral follow Utz et al., "An ultra-low noise capacitance to
voltage converter for sensor applications in 0.35 µm CMOS" (sections 2 and 3), and the
chopping and folding follow Enz and Temes, "Circuit techniques for reducing the effects of
op-amp imperfections" (section on chopper stabilization). Each function of the model names its
source.

Each parameter comes from a short deck that the bench writes next to its results. The values
are those of tt in ``signoff sim signoff/cv_readout.toml model --corner tt`` at 7f7fe54, with
charge_amp, cmfb and chopper extracted.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck and method
     - tt
   * - Cint, Csense
     - ``model_stage1``: two-port of charge_amp with cmfb in the channel's load, from −Im(y12)/ω and Im(y11)/ω at 20 kHz
     - 0.605 pF, 19.43 pF
   * - A
     - ``model_stage1``: \|y21/y22\| at 10 Hz
     - 14150
   * - fcl
     - ``model_stage1``: −3 dB point of the response to the excitation
     - 1.33 MHz
   * - ew, fk
     - ``model_stage1``: .noise of the stage-one output, fitted between 20 and 200 kHz
     - 2.27 nV/√Hz, 206 kHz
   * - stage-one output offset
     - ``model_stage1``: operating point
     - 0.57 mV
   * - Vex
     - ``model_driver``: driver levels 0.25 µs before the edges, into the bridge load
     - 1.000 V
   * - Gsh, droop
     - ``model_sample_hold``: chopper and sample-and-hold in the channel's timing at ±0.3 V
     - 1.0042, 0.03 mV
   * - Vsh, Vbuf
     - ``model_sample_hold``: mean of the four held phases (both chopper states, both signs) at the
       hold nodes, and at the outputs less Gbuf times the former
     - −0.001 mV, 0.000 mV
   * - Ch, bank, LSB
     - ``model_caps``: .ac of the hold node and of the trim bank at codes 128 and 129
     - 4.04 pF, 1.280 pF, 10.00 fF
   * - Gbuf, buffer pole, buffer noise
     - ``model_buffer``: .ac and .noise of one follower into 10 pF
     - 0.99999, 7.2 MHz, 46.3 nV/√Hz
   * - Vlatch
     - ``model_latch_coarse``, ``model_latch``: StrongARM threshold from a ramp of ±24 mV, then
       one of ±3 mV (0.2 mV a decision) about its result, each up and down
     - 0.0 mV
   * - Vrel
     - ``model_release``: VOP − VON 2.2 µs after a calibration reset is released, just before the
       latch decides, with the bridge and the bank as fixed capacitors
     - −0.02 mV

The figures below were printed by ``signoff sim signoff/cv_readout.toml model --corner CORNER``
at 7f7fe54, with charge_amp, cmfb and chopper extracted. All but the transistor sensitivity come
from the model. The noise is at the corner's own temperature, so it is not the noise row's ss and
85 C.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss (MIM wcs)
     - ff (MIM bcs)
   * - transistor sensitivity
     - 3.3142 V/pF
     - 3.0226 V/pF
     - 3.6685 V/pF
   * - model sensitivity
     - 3.3104 V/pF
     - 3.0159 V/pF
     - 3.6665 V/pF
   * - model against transistors (model_agreement, ≤ 3 %)
     - 0.11 %
     - 0.22 %
     - 0.05 %
   * - gain error against 2·Vex/Cint
     - +0.19 %
     - +0.01 %
     - +0.34 %
   * - residual offset without mismatch, lowest to highest over ±1 pF
     - 0.00 to 5.00 fF
     - 0.00 to 5.47 fF
     - 0.01 to 4.52 fF
   * - ripple before averaging
     - ±0.60 mV
     - ±0.51 mV
     - ±8.3 mV
   * - noise estimate at 1 kHz
     - 92.0 zF/√Hz
     - 81.8 zF/√Hz
     - 99.8 zF/√Hz
   * - bandwidth (≥ 25 kHz, stretch)
     - 88.3 kHz
     - 88.3 kHz
     - 88.3 kHz
   * - image rejection at 25 kHz and at the band edge
     - 17.0 dB, 2.05 dB
     - 17.0 dB, 2.05 dB
     - 17.0 dB, 2.05 dB

The LSB follows the MIM capacitor (10.96 fF at ss, 9.04 fF at ff), and the highest residual
offset follows the LSB. The model's gain correction is small at every corner. Stage one's finite
loop gain (A·β of about 430) takes 0.2 % off and the switches' channel charge puts 0.2 to 0.6 %
back, so the MIM capacitor's spread alone sets the sensitivity's corners. At ff and 85 C stage
one's operating point has 8.2 mV of differential output offset against 0.6 mV at tt, which gives
the larger ripple. With cmfb and chopper as schematics that offset was 0.25 mV at ss instead of
0.50 mV (``model_blocks`` at ss, e271687), and the model's sensitivity did not move.
The image rejection is the same at every corner, because the poles of stage one and the buffers
lie above 1 MHz.

Calibration leaves four offsets, which the bench measures with the other parameters. Without
mismatch they are below 0.1 mV and move the window of the residual by about 0.01 fF, so the
quantisation of the search sets the figures above. The ``model_offsets`` bench
(``model_bench.py --offsets``) runs the latch, release and sample-and-hold decks alone, and
three project rows give the sigma of its offsets over mismatch at tt. The model refers each
sigma to dC and adds them in quadrature, since different devices draw them. Half of the search
offset's one-arm charge counts, and the read offsets count in full.

.. list-table::
   :header-rows: 1

   * - offset
     - sigma over 10 samples
     - in dC
   * - Vlatch − Vrel, as the search sees it (model_search_offset)
     - 2.92 mV (Vlatch 2.85 mV, Vrel 0.23 mV)
     - 0.44 fF
   * - Vsh (model_hold_offset)
     - 0.016 mV
     - 0.005 fF
   * - Vbuf, both buffers (model_buffer_offset)
     - 0.92 mV
     - 0.28 fF
   * - residual offset
     -
     - 0.52 fF

The sigmas come from ``signoff sim signoff/cv_readout.toml model_offsets --corner tt --samples 10``
at 58337b7, with charge_amp, cmfb and chopper extracted, and are referred with the tt parameters
above (``doc/plot_model.py`` prints the sum and the bounds). The latch sets the spread. Its input
pair has 1.6 mV of threshold sigma per device, and its regenerative pair adds to that. With
±3 sigma on either side of the quantisation window, the model puts the residual offset between
−1.56 and 6.57 fF over one-arm imbalances of ±1 pF. The transistors gave −0.71 to 5.16 fF in
the 15 runs of the residual_offset row (5 mismatch samples at each of −1, 0 and +1 pF, tt, CI at
4cf89c5, extracted), and −0.24 to 5.10 fF on the reduced extraction in CI at 2a0a547, well
inside the model's bounds and the ±20 fF limit. Ten samples fix a
sigma to about ±25 %, which is enough to see that the latch and not the buffers sets the spread.

The planted fault ``exc_driver_pullup_vcm`` ties the driver's pull-up source to VCM instead of
VREFP. The drivers then swing from VREFN to VCM, the model bench measures Vex = 0.5 V, and the
model's sensitivity at tt falls to 1.6552 V/pF in the fault's run in CI at 2a0a547 (the model;
the fault's row runs no transistor transient), outside the model_sensitivity row of 3.135 to
3.465 V/pF. That row reads the ``model_blocks`` bench, the
same script with ``--blocks``, which stops before the channel transient and takes about a minute
instead of 2.5 to 3.5 minutes. model_agreement cannot catch this fault, because model and
transistors move together.

Layout
------

charge_amp, cmfb and chopper are drawn by ``layout/core.py`` from the kit's PCells (``make
layout``). Each half of charge_amp mirrors the other about the vertical centre line, with CIP and
VON on the left. The input pair is 20 units of ten fingers in two rows, common-centroid and
interdigitated, with a shorted dummy at each end of each row. The sinks are an ABBA row of
units with eleven fingers, the cascodes are four units of six fingers a device (ABBABAAB), and
the top sources three a device with a dummy in the middle slot, so that every pair shares one
centroid. The sinks' fingers are 18 µm wide against the schematic's 9 µm, which keeps their row
within the cell's width, and LVS compares the summed width. The integration, load and Miller
capacitors sit symmetrically about the centre line. Each half of Cint is a 300 fF MIM square of
14.09 µm, and each load capacitor is two halves, because one MIM device may not exceed 5625 µm².
cmfb's sense pairs are ABBA quads in wells of their own, tied to their tail nodes. The chopper's
four transmission gates are mirrored, and its outputs cross once in the middle. charge_amp is
210 µm wide and 296.7 µm high (62307 µm² in signoff's run at 3bbd8ed). ``signoff run
signoff/core.toml`` signs off the three cells (DRC, LVS, capacitance extraction and one row on
each block alone), and every bench of ``signoff/cv_readout.toml`` simulates their extraction.

Wiring
~~~~~~

The wiring of each cell is drawn from tables that are written by hand for its P half. In
charge_amp a table for each channel between two rows gives every track its net, metal and height,
and says what lands on it: the drains of the row below, the wells, gates and sources of the row
above, or only trunks and capacitor tabs. A second table places the Metal4 trunks that join the
channels. The script makes the M half by mirroring these tables with the P and M nets swapped. A
shared net runs on to the centre line, where it meets its own image. The nets of a matched pair
reach both halves, so in each channel they trade tracks once at the centre line: the P net steps
down through a middle track and the M net climbs straight across it. CIP and CIM run between VSS
tracks in every channel, and CIP's trunk runs between two VSS trunks. A track is drawn from its
outermost to its innermost connection on either half, so both halves come out alike. cmfb and
chopper have the same kind of table, with the positions written out.

``make layout`` stops with an error when the tables and the devices disagree, for example a
terminal with no track of its net, a track of a net that no device uses, two nets that cross or
come too close on one metal, an entry of the P table on the M half or a P net that would meet
its own image, or a net drawn in two pieces. It also stops when the centroids of a matched pair
lie more than 0.01 µm apart, which is checked for the input pair, the sinks, cascodes and top
sources, and cmfb's sense pairs, tails and mirror.

Every NMOS row of charge_amp has a substrate tie below it and one up each outer end. ``make
layout`` also stops when any part of N+ Activ outside NWell, in any of the three cells, lies
farther than 20 µm from a substrate tie (LU.b of the kit's latch-up rules). The kit's deck, which
signoff runs, passes a diffusion whole when any part of it is that near; without the end ties
(the drawn layout at 14a5f68) the outer ends of the sinks lie 20.8 µm from the nearest tie.

The table below gives the wiring capacitance of the sense inputs in signoff's extraction of
charge_amp at 3bbd8ed (``signoff extract signoff/core.toml charge_amp``). ``layout/coupling.py``
prints it in every ``make reduced`` and fails when the two sides of one of the first five rows
differ by more than 0.5 fF. The feedback capacitance is thus 600 fF of MIM and 5.8 fF of wiring
on either side. The VSS shields raise the inputs' capacitance to VSS, which was 59.3 fF for CIP
and 64.9 fF for CIM in signoff's extraction at 90fc5f7.

.. list-table:: Wiring capacitance from each sense input, signoff's extraction at 3bbd8ed (fF)
   :header-rows: 1

   * - to
     - CIP
     - CIM
   * - own output (VON, VOP)
     - 5.77
     - 5.78
   * - other output
     - 0.69
     - 0.69
   * - RST
     - 0.49
     - 0.48
   * - RSTB
     - 0.11
     - 0.11
   * - VCMFB
     - 0.44
     - 0.44
   * - VSS
     - 88.12
     - 88.31
   * - VDD
     - 1.95
     - 1.70
   * - other input
     - 3.19
     - 3.19
   * - own folding node (F1, F2)
     - 23.24
     - 23.10
   * - TAIL
     - 112.34
     - 112.34

Reduced extraction
~~~~~~~~~~~~~~~~~~

signoff's extraction gives one MOS instance per drawn finger, dummies included: 397 in charge_amp
against 22 in its schematic at 3bbd8ed. One instance per finger doubled the time of a
whole-channel time point, so the benches of ``signoff/cv_readout.toml`` simulate a reduced
netlist, which ``make reduced`` writes into ``build/reduced`` with ``layout/merge_fingers.py``
from ``signoff extract``. Fingers with the same model, width, length, gate, bulk and pair of
diffusion nets (drain and source in either order) become one finger with the kit's multiplier
``m``. Each finger's junction areas and perimeters stay with the net they sit on, and every copy
carries the group's mean. Dummies whose four terminals sit on one net are dropped, and every
capacitor is kept. charge_amp comes down to 22 devices, cmfb to 11 and chopper to 8. signoff
checks the netlist against the schematic in every run, and ``signoff/core.toml`` still signs the
cells off on its own extraction.

We first wrote each group as one device of the summed width and finger count, as the
schematic does. The kit's model card sets an instance's bulk and well resistances from its width
per finger (``0.002·ng/w``), so such a device has the bulk resistance of one finger where its
fingers have a hundredth of it in parallel. Its input pair then showed several times the
back-gate noise of the fingers, and the noise estimate at tt and 85 C rose from 105.68 to
120.39 zF/√Hz. One finger times ``m`` gives each copy its own resistances. In a test deck a
PMOS of 100 fingers of 10 µm by 0.5 µm, as 100 instances and as one instance with ``m=100``,
gave the same drain current and the same noise density to four digits from 1 kHz to 250 kHz at
85 C.

The merged device draws the kit's mismatch once. Its threshold term scales with the total W·L,
as for the fingers together, but the width and length offsets are absolute and are drawn once
where the fingers averaged them. The input pair's 0.5 µm length makes that term dominate, so
the reduced netlist's offset spread is larger, which is conservative. The comparison of the two
netlists is in :doc:`ci_time`.
