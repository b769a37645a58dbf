Cells placed at two integer coordinates are mirrored
====================================================

A test cell for the charge_amp layout failed LVS with every finger of its transistor open.
Its PCell had been placed with ``pya.DTrans(0, 10)``. With two Python integers, KLayout picks
the constructor that takes a rotation code and a mirror flag, so the cell was mirrored about
the x axis and stayed at the origin. Floats pick the displacement, which is why the amplifier,
whose coordinates are all computed, passed with the same code.

Fix: ``Sheet.place`` in ``layout/common.py`` builds the transformation from a
``pya.DVector``. Any script that places cells must do the same.
