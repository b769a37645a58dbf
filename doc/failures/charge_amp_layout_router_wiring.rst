Asymmetric wiring from the channel router
=========================================

The first layout script of charge_amp wired the cell with a small router. Each net got a track
in each channel in the order in which it first appeared in the row tables, and the trunks took
the first free columns from the cell's edges. The devices were mirror images about the centre
line, but the wiring was not. In signoff's extraction at 90fc5f7, CIM ran 1.0 µm from VOP over
about 80 µm while CIP ran beside the quiet PG, and the two sides saw the couplings below.

.. list-table:: Couplings in signoff's extraction at 90fc5f7 (fF)
   :header-rows: 1

   * - between
     - P side
     - M side
   * - sense input and its own output (CIP and VON, CIM and VOP)
     - 15.33
     - 17.66
   * - sense input and PG
     - 31.12
     - 25.48
   * - output and RST
     - 3.29
     - 1.89
   * - sense input and VSS
     - 59.25
     - 64.86

Cint's MIM halves had been shrunk to 292.5 fF so that this wiring made up the rest of 0.6 pF
(failure note "Layout coupling in parallel with Cint"). That share moved with any change of the
tracks and did not follow the MIM's process corners.

Fix: the tracks and trunks of each cell are written by hand in tables for the P half, and the
script mirrors them into the M half with the P and M nets swapped (design notes, section Layout).
CIP and CIM run between VSS shields, and the two nets of each pair trade tracks once at the
centre line. Cint's halves are 300 fF again. In signoff's extraction at 6622e12 each sense input
has 5.76 fF to its own output and 0.40 fF to the other one, and its couplings to RST, RSTB and
VCMFB are equal on both sides within 0.01 fF. ``layout/coupling.py`` fails ``make reduced`` when
one of these pairs differs by more than 0.5 fF.
