Common-mode loop margin measured through its own compensation
=============================================================

The first CMFB placed its Miller capacitors inside cmfb. The stage1_loop bench breaks the
common-mode loop at the cmfb sense gates, which also opened the capacitors' local feedback, so
the phase margin that it printed described a different circuit.

Fix: the compensation capacitors (1.9 pF from each output to VCMFB) are part of charge_amp. They
cancel for differential signals and load each output like part of its load capacitor. cmfb is
stable only beside charge_amp, which is how it is always used.
