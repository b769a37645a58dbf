Sense inputs pulled low by gmin
===============================

In the first stage-one operating point the sense inputs sat 0.33 V below VCMO.

Cause: ngspice's default gmin (1e-12 S) across each junction draws a few pA from CIP and CIM,
more than the pseudo-resistors' current of about 5 pA.

Fix: the block benches of stage one (stage1_loop, startup, pseudo_res) set ``gmin=1e-15``. The
channel-level benches start from zero and reset stage one before any measured period, so their
sense inputs are set by the reset switches and not by the operating point.
