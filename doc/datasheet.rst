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

The figures come from the schematic, in the sign-off run of CI at commit 5e80fa4. The corners are
tt (3.3 V, 27 C), ss (3.0 V, −40 C) and ff (3.6 V, 85 C) with the passives at their matching
extremes, and ss_mimtyp and ff_mimtyp with the MIM capacitor typical.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - value
   * - sensitivity
     - ±0.3 pF, MIM typical (tt, ss_mimtyp, ff_mimtyp)
     - 3.328 to 3.333 V/pF
   * - sensitivity with the MIM spread
     - ss, ff
     - 3.03 to 3.70 V/pF
   * - nonlinearity
     - ±0.3 pF, tt and ss
     - 0.018 %FS
   * - settling of stage one to 0.1%
     - tt, ss, ff
     - 0.58 to 0.61 µs
   * - input-referred noise (estimate from .noise)
     - ss, 85 C
     - 136 zF/√Hz
   * - readout error of a 0.2 pF step after calibration
     - tt, ss_mimtyp, ff_mimtyp
     - 0.98 to 1.50 %
   * - residual offset after calibration
     - −1, 0 and +1 pF imbalance, mismatch, tt
     - −0.75 to 5.59 fF (14 of 15 runs)
   * - calibration time after RSTN
     - tt, ss, ff
     - 49.9 µs
   * - supply current from VDD
     - tt
     - 1.92 mA
   * - phase margins (stage one, its CMFB, buffer)
     - tt, ss, ff
     - at least 72.8°, 66.3° and 65.4°
   * - start-up of the stage-one common mode
     - tt, ss, ff
     - at most 5.8 µs
   * - pseudo-resistor time constant (``make blocks`` at 53dc9bc)
     - ff and 85 C, ss and −40 C
     - 6.1 ms and 11.3 ms

One of the 15 mismatch runs of the channel bench stopped with "timestep too small" in ngspice, so
the residual offset is given for the other 14.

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
