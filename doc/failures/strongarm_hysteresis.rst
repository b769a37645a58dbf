StrongARM hysteresis from the output latch
==========================================

The first StrongARM latch drove the NAND set-reset latch straight from its regeneration nodes and
showed more than 10 mV of hysteresis, so it gave the wrong sign for a ±10 mV input after a
decision of the other sign.

Cause: the load that the NAND latch put on the regeneration nodes depended on the stored state.

Fix: two small inverters per side now sit between the regeneration nodes and the NAND latch. The
trip points of a slow input ramp at tt are within ±0.1 mV in both directions.
