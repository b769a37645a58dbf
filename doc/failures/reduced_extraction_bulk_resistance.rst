Merged fingers with the bulk resistance of one
==============================================

Case
----

The first reduced extraction wrote each group of parallel fingers as one device of the summed
width and finger count (charge_amp's input pair as one PMOS of 1000 µm with ng=100). Transfer
at tt agreed with signoff's per-finger extraction, but the noise estimate at tt and 85 C rose
from 105.68 to 120.39 zF/√Hz, and stage one's integrated noise at the hold nodes from 151.8 to
173.9 µV (``signoff sim`` of the noise bench on both netlists, working tree after e271687).

Cause
-----

The kit's hv MOS model card sets the PSP bulk and well resistances from the instance's width per
finger, ``rbulko = 0.002·ng/w`` and ``rwello = 0.001·ng/w``, and a fixed ``rgo``. One instance of
100 fingers therefore has the bulk resistance of one finger, where 100 separate fingers have a
hundredth of it in parallel, and its thermal noise reaches the drain through the back gate with
the whole device's transconductance. In a test deck of the input pair's fingers at 85 C, setting
``rbulko`` and ``rwello`` to zero brought the merged device within 4 % of the fingers at 250 kHz.

Fix
---

Each group is written as one finger with the kit's multiplier ``m`` and each copy carries the
group's mean junction areas and perimeters. PSP's multiplier scales every element of the finger,
its resistances too. The test deck then gave the fingers' drain current and noise density to
four digits, and the noise estimate at tt and 85 C came back to 105.68 zF/√Hz. Note that the
schematic's single ng=100 devices keep the larger back-gate noise, so a schematic noise run
reads high.
