* strongarm: clocked comparator with NAND set-reset output latch
.subckt strongarm VDD VSS INP INN CLK Q QB

* tail
XMN0 S CLK VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2

* input pair
* Area sets the offset, 1.6 mV per device at 20 um^2.
XMN1 DP INP S VSS sg13_hv_nmos w=20u l=1u ng=4
XMN2 DN INN S VSS sg13_hv_nmos w=20u l=1u ng=4

* regenerative latch
XMN3 OM OP DP VSS sg13_hv_nmos w=6u l=0.6u ng=2
XMN4 OP OM DN VSS sg13_hv_nmos w=6u l=0.6u ng=2
XMP3 OM OP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2
XMP4 OP OM VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2

* precharge while CLK is low
XMP5 OM CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
XMP6 OP CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
XMP7 DP CLK VDD VDD sg13_hv_pmos w=1u l=0.4u
XMP8 DN CLK VDD VDD sg13_hv_pmos w=1u l=0.4u

* buffers
* The set-reset latch loads its inputs differently in each state, which shows
* up as a hysteresis of more than 10 mV. Two small inverters per side keep the
* load on OM and OP equal whatever the latch holds.
XMP13 OMB OM VDD VDD sg13_hv_pmos w=1u l=0.4u
XMN13 OMB OM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP14 OPB OP VDD VDD sg13_hv_pmos w=1u l=0.4u
XMN14 OPB OP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP15 SB OMB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN15 SB OMB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP16 RB OPB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN16 RB OPB VSS VSS sg13_hv_nmos w=1u l=0.45u

* set-reset latch, Q = nand(SB, QB), QB = nand(RB, Q)
XMP9 Q SB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMP10 Q QB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN9 Q SB N1 VSS sg13_hv_nmos w=2u l=0.45u
XMN10 N1 QB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP11 QB RB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMP12 QB Q VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN11 QB RB N2 VSS sg13_hv_nmos w=2u l=0.45u
XMN12 N2 Q VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends strongarm
