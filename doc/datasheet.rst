cv_readout datasheet
====================

cv_readout reads a capacitive MEMS bridge at 3.33 V/pF differential. It is hard IP for IHP
SG13G2 on 3.3 V sg13_hv devices, with an 8-bit trim bank that cancels the bridge imbalance at
reset release. Every figure below comes from the schematic (junction areas from the kit's device
models and estimated wire loads), because no block is drawn yet. The run that made each figure is
named in the table.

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
     - VDD/2
     - park level and rest level of idle trim units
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
     - calibration starts when it rises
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

PERFORMANCE_TABLE

Curves
------

.. image:: transfer_tt.png

The held output against dC at tt, from the transfer bench of the sign-off run, written by
``doc/plot_transfer.py`` (``make plots``). The lower panel is the deviation from the endpoint
line.

.. image:: channel_tt.png

The channel bench at tt: calibration against a +0.6 pF one-arm imbalance, then a 0.2 pF step in
dC at 61.5 µs. Written by ``doc/plot_channel.py`` from ``make channel``.
