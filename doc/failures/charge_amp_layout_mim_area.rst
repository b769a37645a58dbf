Load capacitors above the largest MIM device
============================================

The first layout drew each load capacitor (XCL1, XCL2, then w=l=84u) as one cmim. The kit's
cmim PCell draws it without complaint, but the DRC deck fails it with MIM.g, which allows at
most 5625 µm² (a 75 µm square) in one MIM device.

Fix: each load capacitor is drawn as two halves of CL_SIDE by CL_SIDE/2 in
``layout/charge_amp.py``, 4050 µm² a half at the present 90 µm. The schematic keeps one
instance each, because LVS merges parallel capacitors and compares their total area. The extra
perimeter adds a few fF to 12.2 pF.
