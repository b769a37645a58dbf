Floating stack nodes in the excitation driver
=============================================

The first exc_driver was a stacked tri-state inverter, with the PARK devices in series with the
output pair. With clkgen driving it, the operating point went to NaN. gmin stepping, source
stepping and the transient operating point all failed.

Cause: with PARK asserted, both inner stack nodes float between two off devices.

Fix: each output device is now driven by its own gate, a NAND of IN and PARKB for the PMOS and a
NOR of IN and PARK for the NMOS, so no node of the driver floats. The shoot-through charge is
about 0.06 pC per edge against about 28 pC of load charge.
