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

The figures come from the extracted core (charge_amp, cmfb, chopper) with the other blocks as
schematics, in the sign-off run of CI at commit 5698429 (3380 s), unless a line names another run. The
corners are tt (3.3 V, 27 C), ss (3.0 V, −40 C) and ff (3.6 V, 85 C) with the passives at their
matching extremes, and ss_mimtyp and ff_mimtyp with the MIM capacitor typical.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - min
     - typ (tt)
     - max
   * - sensitivity
     - ±0.3 pF, MIM typical (ss_mimtyp, tt, ff_mimtyp)
     - 3.313 V/pF
     - 3.314 V/pF
     - 3.316 V/pF
   * - sensitivity with the MIM spread
     - ss, ff
     - 3.02 V/pF
     - 
     - 3.67 V/pF
   * - nonlinearity
     - ±0.3 pF, tt and ss
     - 
     - 0.005 %FS
     - 0.007 %FS
   * - settling of stage one to 0.1%
     - tt, ss, ff
     - 0.647 µs
     - 0.650 µs
     - 0.664 µs
   * - input-referred noise (estimate from .noise)
     - ss, 85 C
     - 
     - 
     - 107.9 zF/√Hz
   * - readout error of a 0.2 pF step after calibration
     - tt, ss_mimtyp, ff_mimtyp
     - 1.65 %
     - 1.86 %
     - 2.06 %
   * - residual offset after calibration
     - −1, 0 and +1 pF imbalance, 5 mismatch samples each, tt
     - −0.71 fF
     - 
     - 5.16 fF
   * - offset before trim
     - the same 15 runs
     - −535.7 fF
     - 
     - 534.9 fF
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
   * - stage-one phase margin, differential and common mode
     - tt, ss, ff
     - 72.2° and 61.6°
     - 72.2° and 64.0°
     - 
   * - stage-one closed-loop bandwidth
     - tt, ss, ff
     - 1.26 MHz
     - 1.35 MHz
     - 1.43 MHz
   * - output buffer phase margin (schematic)
     - tt, ss, ff
     - 65.4°
     - 74.4°
     - 
   * - start-up of the stage-one common mode
     - tt, ss, ff
     - 
     - 5.3 µs
     - 6.3 µs

The offset before trim is what the search cancelled plus what it left, (N − 128) × 5 fF of dC
plus the residual offset, and it reads about 7% beyond the bench imbalance because of the
common-mode step of the sense inputs (design notes, section Calibration). At power-up RSTN must
stay low for 20 µs after the supplies, references and IBIAS are valid. From a 10 µs supply ramp
with RSTN released exactly then, the channel calibrated a −1 pF imbalance to code 30 with a
residual offset of 1.0 fF at ss and to code 9 with 4.2 fF at ff (extracted core, ``signoff sim``
runs at f1962ac, before Cint was resized, so the codes and offsets there are indicative).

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

.. image:: core_layout.png

The drawn core: charge_amp, cmfb and chopper, from ``make layout-png``.
