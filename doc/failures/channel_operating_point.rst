Operating point of the whole channel
====================================

The first transfer run at tt failed before its first time step. ngspice's operating point of the
whole cv_channel ended in NaN on every node, after gmin stepping, source stepping and the
transient operating point had all failed. ``gmin=1e-15``, KLU and node sets on the sense inputs
and stage-one outputs did not help, and each attempt took two to four minutes.

Cause: the channel has several nodes that are held only by subthreshold devices or by capacitors
(the sense inputs behind the pseudo-resistors, the trim-bank bottom plates, the hold capacitors
and the latches of clkgen and the StrongARM), so the DC problem is nearly singular.

Fix: the channel-level benches (transfer, channel) start from zero with ``uic`` and ramp the
supplies, references and logic inputs up over 0.5 µs, as a power-up does. The first calibration
period resets stage one and parks the drivers, so the measured periods do not depend on the
state left by the ramp. Benches of single blocks keep their operating point.
