* exc_driver: excitation inverter between VREFP and VREFN, parked at VCM
.subckt exc_driver VDD VSS VREFP VREFN VCM IN PARK PARKB OUT

* gate drive
* The output devices are gated one at a time instead of stacked with PARK devices, to avoid
* floating stack nodes that stop the operating point from converging.
XMN1 inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 inb IN VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN2 gp inb nand1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN3 nand1 PARKB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMP2 gp inb VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMP3 gp PARKB VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN4 gn inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN5 gn PARK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP4 gn inb nor1 VDD sg13_hv_pmos w=10u l=0.4u ng=3
XMP5 nor1 PARK VDD VDD sg13_hv_pmos w=10u l=0.4u ng=3

* output
* Odd finger counts give equal source and drain junctions. One transfer run that stopped with
* "timestep too small" at VREFP with 6 and 2 fingers ran through with 5 and 3.
* about 300 ohm at VGS = 2.5 V (ss), for an 11 ns edge (10-90 %) into 14 pF
XMP6 OUT gp VREFP VDD sg13_hv_pmos w=30u l=0.4u ng=5
XMN6 OUT gn VREFN VSS sg13_hv_nmos w=10u l=0.45u ng=3

* park switch
* A few kohm against the line's 14 pF brings OUT to VCM well inside the 0.5 us park before the
* half step that starts each centred wave.
XMN7 OUT PARK VCM VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMP7 OUT PARKB VCM VDD sg13_hv_pmos w=8u l=0.4u ng=1
.ends
