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
drivers are therefore parked at VCM whenever stage one is in reset, and the first edge after a
release is a half step. Subthreshold pseudo-resistors across Cint hold the DC point between
resets. Their gates follow replicas, one at VCMO and one following each output, so the time
constant stays in milliseconds at ff and 85 C.

Timing
------

clkgen derives everything from CLK with two current-starved delays of 250 ns (D1 and D2). sar_cal
registers its decisions on the rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - time after CLK rise
     - calibration period
     - normal operation
   * - 0
     - sar_cal registers a decision and applies the next trial code (stage one in reset, drivers
       parked)
     - sample-and-hold tracks
   * - 0.25 µs (D1 rises)
     - reset released
     - sample-and-hold holds
   * - 0.50 µs (D2 rises)
     - drivers leave VCM, VDP rises by Vex
     - VDP rises by 2·Vex, the chopper swaps
   * - 2.50 µs (CLK falls)
     - StrongARM decides on VOP and VON
     - sample-and-hold tracks
   * - 2.75 µs
     -
     - sample-and-hold holds
   * - 3.00 µs (D2 falls)
     - stage one in reset, drivers parked
     - VDP falls by 2·Vex, the chopper swaps

The clock signals are EX = D2, SH = CLK xor D1, LCLK = not CLK, RST = CALL and not (D1 or D2)
and PARK = CALL and not D2. CALL is sar_cal's calibration enable, level-shifted and latched on
the rising edge of D2, so a change of the enable at a CLK edge takes effect only from the next
excitation edge. The drivers then leave VCM exactly when EX rises.

Calibration
-----------

The trim bank puts 255 units of 10 fF on CIP in binary groups. An active unit's bottom plate
follows VDM and an idle one rests on VCM. Arm M carries 128 units driven from VDM and 127 units
resting on VCM, so both sense inputs see 2.55 pF of bank. With a one-arm imbalance δ from VDP to
CIP, the half step of a calibration period gives

    VOP − VON = Vex·(δ − (N − 128)·10 fF)/Cint

for code N, so the bank balances δ from −1.28 pF to +1.27 pF at N = 128 + δ/10 fF. The StrongARM
gives 1 when VOP is above VON, which means N is still too small, and sar_cal keeps the bit under
trial. sar_cal holds the mid code 1000_0000 in reset, releases through a two-flop synchroniser on
CLK, and resolves one bit per period. CAL_DONE rises on the edge that registers bit 0, at most
ten periods (50 µs) after RSTN rises. For example, with δ = +0.6 pF the search ends at N = 188.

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
       transmission gates, replica-biased pseudo-resistors, a load cap_cmim per output and the
       Miller capacitors of the common-mode loop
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
     - 510 unit capacitors with bottom-plate transmission gates, written by ``cells/trim_bank.py``
   * - clkgen
     - two current-starved delays, a transmission-gate flip-flop for CALL and static gates
   * - level_up, level_down
     - cross-coupled shifter from VDDD to VDD, and two inverters from VDD to VDDD

Verification
------------

The benches under ``benches/`` are run by ``signoff run signoff/cv_readout.toml`` at the corners
of the locked limits. ``transfer`` holds the code at 128 and reads the held output at dC of
−0.3, −0.15, 0, +0.15 and +0.3 pF, each a run of its own after one reset-and-park period. The dC
is set inside that parked window, through bench capacitors whose bottom plates move from the mean
of VDP and VDM towards one of them, so the five runs of a corner share one start-up.
``channel`` runs the whole circuit with sar_cal in Icarus through d_cosim, from reset release
through calibration to a readout of a 0.2 pF step in dC. ``noise`` estimates the input-referred
noise from .noise, ``stage1_loop`` and ``buffer_loop`` give the phase margins, and ``startup``
the settling of stage one after a supply ramp. The whole-channel benches start from zero and ramp
the supplies, because the operating point of the whole channel does not converge.
