cv_readout datasheet
====================

cv_readout reads a capacitive MEMS bridge at 3.33 V/pF differential. It is hard IP for IHP
SG13G2 on 3.3 V sg13_hv devices, with an 8-bit trim bank that cancels the bridge imbalance at
reset release. charge_amp, cmfb and chopper are drawn, and every figure below simulates their
extracted layout (capacitance only) with the other blocks as schematics, which carry junction
areas from the kit's device models and estimated wire loads. The run that made each figure is
named with it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sar_cal and the low side of the level shifters
   * - VREFP, VREFN
     - input
     - VDD/2 ± 1.0 V
     - excitation levels from the board reference
   * - VCM
     - input
     - midpoint of VREFP and VREFN within ±10 mV
     - park level before the first normal edge and rest level of idle trim units
   * - IBIAS
     - input
     - 10 µA into the IP
     - bias
   * - CLK
     - input
     - 0 to VDD, 200 kHz
     - excitation clock
   * - RSTN
     - input
     - 0 to VDDD
     - calibration starts when it rises. It must stay low for at least 20 µs after VDD, VDDD,
       VREFP, VREFN, VCM and IBIAS are valid
   * - RANGE
     - input
     - 0 to VDDD
     - gain range, held low. Every figure here is of the low range (3.33 V/pF)
   * - VDP, VDM
     - output
     - VREFN to VREFP
     - excitation outputs
   * - CIP, CIM
     - input
     - VCMO (0.4·VDD)
     - sense inputs
   * - OUTP, OUTM
     - output
     - VCMO ± 0.6 V
     - differential output into 10 pF each
   * - CAL_DONE
     - output
     - 0 to VDDD
     - calibration finished

Performance
-----------

The figures come from the sign-off run of CI at commit d1285e5 (a clean clone, 825 s on 8 cores),
unless a line names another run. charge_amp, cmfb and chopper were simulated from their
extracted layout with the parallel fingers of each device merged (design notes, section Layout),
and the other blocks from their schematics. The corners are tt (3.3 V, 27 C), ss (3.0 V, −40 C)
and ff (3.6 V, 85 C) with the passives at their matching extremes, and ss_mimtyp and ff_mimtyp
with the MIM capacitor typical.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - min
     - typ (tt)
     - max
   * - sensitivity
     - ±0.3 pF, MIM typical (ss_mimtyp, tt, ff_mimtyp)
     - 3.306 V/pF
     - 3.308 V/pF
     - 3.310 V/pF
   * - sensitivity with the MIM spread
     - ss, ff
     - 3.01 V/pF
     - 
     - 3.67 V/pF
   * - nonlinearity
     - ±0.3 pF, tt and ss
     - 
     - 0.012 %FS
     - 0.012 %FS
   * - settling of stage one to 0.1%
     - tt, ss, ff
     - 0.658 µs
     - 0.673 µs
     - 0.692 µs
   * - input-referred noise (estimate from .noise, folded at the odd harmonics)
     - ss, 85 C
     - 
     - 
     - 109.0 zF/√Hz
   * - readout error of a 0.2 pF step after calibration
     - tt, ss_mimtyp, ff_mimtyp
     - 1.68 %
     - 1.89 %
     - 2.14 %
   * - readout error with the MIM spread
     - ss, ff
     - 8.79 %
     - 
     - 10.75 %
   * - residual offset after calibration
     - −1, 0 and +1 pF of one-arm imbalance (from VDP to CIP), 5 mismatch samples each, tt
     - −0.33 fF
     - 
     - 5.31 fF
   * - offset before trim
     - the same 15 runs
     - −534.9 fF
     - 
     - 535.9 fF
   * - calibration time after RSTN
     - tt, ss, ff
     - 
     - 49.9 µs
     - 49.9 µs
   * - supply current from VDD
     - tt
     - 
     - 1.92 mA
     - 
   * - stage-one phase margin, differential and common mode, hold path tracking or holding
     - tt, ss, ff
     - 68.9° and 66.0°
     - 69.0° and 68.2°
     - 
   * - stage-one closed-loop bandwidth, hold path tracking
     - tt, ss, ff
     - 1.28 MHz
     - 1.34 MHz
     - 1.41 MHz
   * - output buffer phase margin (schematic)
     - tt, ss, ff
     - 65.4°
     - 74.4°
     - 
   * - start-up of stage one's output common mode and VCMO, from valid supplies
     - tt, ss, ff
     - 
     - 1.6 µs
     - 1.6 µs
   * - stage-one headroom to the range within 6 dB of peak gain, wave at ±0.3 pF plus 50 mV
     - tt, ss, ff
     - 166.1 mV
     - 172.4 mV
     - 
   * - equilibrium shift of the wave's centre a side, ±0.3 pF, 15 pA into one sense input
     - tt, ss, ff and 5 mismatch samples at tt
     - −17.6 mV
     - −15.9 mV
     - 16.5 mV
   * - sense inputs' margin to the input pair's common-mode range, same runs
     - tt, ss, ff and 5 mismatch samples at tt
     - 1030 mV
     - 1251 mV
     - 

The readout error with the MIM spread is measured against 2·Vex·ΔC/0.6 pF, so it is mostly the
MIM capacitor's own spread of Cint, as the sensitivity's is. The offset before trim is what the
search cancelled plus what it left, (N − 128) × 5 fF of dC plus the residual offset, and it reads
about 7% beyond the bench imbalance because of the common-mode step of the sense inputs (design
notes, section Calibration). The bank balances a one-arm imbalance from −1.28 to +1.27 pF. An
imbalance in the form of dC, spread over the four branches, counts twice, so the bank balances
half that range of it.

In normal operation sar_cal re-centres stage one once every 256 periods (1.28 ms): one period
ends in a reset, the next starts with the drivers parked and a half step, and OUTP and OUTM hold
their last sample through the one sample window that falls inside the reset, so one sample in 512
is 2.5 µs older than the rest. Between re-centrings only Cint holds stage one's charge, and the
wave's centre walks by the sense inputs' DC current, the reset switches' junction leakage of at
most 4.7 pA at 85 C on the schematic. The rows above inject 15 pA into one sense input. The
design notes (section Continuous operation) give the 20 ms runs of ``make longrun``.

At power-up RSTN must stay low for 20 µs after the supplies, references and IBIAS are valid. The
startup bench times stage one's output common mode and VCMO from that instant, with the bias
block and clkgen running, and both were within 1 % of their final values after at most 1.6 µs at
tt, ss, ff and the four crossings of the specification's ranges, so the rule keeps a margin of
more than three. From a 10 µs supply ramp with RSTN released exactly 20 µs after it, the channel
calibrated a −1 pF imbalance to code 30 with a residual offset of 1.0 fF at ss and to code 9 with
4.2 fF at ff (extracted core, ``signoff sim`` runs at f1962ac, before Cint was resized, so the
codes and offsets there are indicative).

Model
-----

The Python model (design notes, section Model) takes its parameters from block simulations at
each corner and is held against a short transistor-level run of the channel at ±0.3 pF, both
with charge_amp, cmfb and chopper extracted and the other blocks as schematics. The figures
below come from ``signoff sim signoff/cv_readout.toml model --corner CORNER`` at 7f7fe54, and
all but the transistor sensitivity from the model. The noise is an estimate at each corner's own
temperature, and the ripple and the residual offset in this table leave out mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss (MIM wcs)
     - ff (MIM bcs)
   * - sensitivity, transistors
     - 3.3142 V/pF
     - 3.0226 V/pF
     - 3.6685 V/pF
   * - sensitivity, model
     - 3.3104 V/pF
     - 3.0159 V/pF
     - 3.6665 V/pF
   * - model against transistors (≤ 3 %)
     - 0.11 %
     - 0.22 %
     - 0.05 %
   * - gain error against 2·Vex/Cint
     - +0.19 %
     - +0.01 %
     - +0.34 %
   * - residual offset after calibration over ±1 pF of one-arm imbalance, no mismatch
     - 0.00 to 5.00 fF
     - 0.00 to 5.47 fF
     - 0.01 to 4.52 fF
   * - 200 kHz ripple before the two phases are averaged
     - ±0.60 mV
     - ±0.51 mV
     - ±8.3 mV
   * - input-referred noise at 1 kHz (estimate)
     - 92.0 zF/√Hz
     - 81.8 zF/√Hz
     - 99.8 zF/√Hz
   * - signal bandwidth (−3 dB of a reading)
     - 88.3 kHz
     - 88.3 kHz
     - 88.3 kHz
   * - image rejection at 25 kHz
     - 17.0 dB
     - 17.0 dB
     - 17.0 dB
   * - image rejection at 88.3 kHz
     - 2.05 dB
     - 2.05 dB
     - 2.05 dB

A reading is the mean of the two held phases of one CLK period, so readings come at 200 kHz and
their Nyquist frequency is 100 kHz. The bandwidth is that of the two-phase average alone and is
the same at every corner. A component of dC at 200 kHz − f appears in the readings at f, and
the image rejection is how far the model's reading response at 200 kHz − f lies below its
response at f. It falls to 0 dB at 100 kHz.

With mismatch, the model adds the sigma of the offsets that calibration leaves: the latch's
threshold less stage one's level after the calibration reset (2.92 mV), the sample-and-hold's
(0.016 mV) and the buffers' (0.92 mV), from 10 mismatch samples of the ``model_offsets`` bench
at tt (``signoff sim``, 58337b7, extracted). Referred to dC they give 0.52 fF, mostly from the
latch, and the model's residual offset at ±3 sigma lies between −1.56 and 6.57 fF at tt. In CI
at d1285e5 the same bench gave 3.75, 0.017 and 0.92 mV, a sigma of 0.63 fF and bounds of −1.90
and 6.90 fF. The transistors gave −0.33 to 5.31 fF in
their 15 runs (residual_offset row above, CI at d1285e5, on the reduced extraction, whose input
pair draws a larger offset than its fingers do).

Calibration logic
-----------------

sar_cal passes its Icarus testbench (471 cases against the model's calibration equation, every
code reached, RSTN released at six phases of CLK and asserted again after calibration, and
rst_req checked over two re-centring cycles after each first search) with no failure, and its
reset test with no unknown output. With the re-centring counter it has 29 flip-flops. Through
the kit's OpenROAD flow at a 20 ns clock, far tighter than the 5 µs that it needs, it routes with
no violation in 107.4 µm × 107.4 µm and keeps 0.346 ns of slack at the slow corner and 0.113 ns
at the fast one, both hold, with a 5 % derate (CI at d1285e5).

Its DRC in the flow is the kit's minimal KLayout deck with the density rules off, because density
is met by the chip's fill, and sar_cal has no LVS. The kit's whole DRC with its maximal deck, run
once outside CI on the GDS of commit fdbbf7c, flags only the nine global density minimums (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, one marker each) and nothing else (flow notes,
section Full DRC).

Curves
------

.. image:: transfer_ss_mimtyp.png

The held output against dC at ss_mimtyp, from the transfer bench of the sign-off run, written by
``doc/plot_transfer.py`` (``make plots``). The lower panel is the deviation from the endpoint
line.

.. image:: channel_tt.png

The channel bench at tt: calibration against a +0.6 pF one-arm imbalance, then a 0.2 pF step in
dC at 61.5 µs. Written by ``doc/plot_channel.py`` from the channel run at tt of the same sign-off
run; ``make channel`` writes it again.

.. image:: model_tt.png

The model at tt from the parameters of the model bench (CI at d1285e5, extracted),
written by ``doc/plot_model.py`` (``make plots``). On the left, the response of a reading to dC
up to 400 kHz, with the Nyquist frequency of the readings (100 kHz) and their rate (200 kHz)
marked and dots at 25 kHz and at its image, 175 kHz. On the right, stage one's output noise
density before chopping, with the 200 kHz chopping frequency marked.

.. image:: core_layout.png

The drawn core: charge_amp, cmfb and chopper, from ``make layout-png``.
