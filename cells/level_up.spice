* level_up: VDDD logic to VDD logic
.subckt level_up VDD VSS VDDD A Y YB

* complement on the VDDD side
XMP0 AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u
XMN0 AB A VSS VSS sg13_hv_nmos w=1u l=0.45u

* pull-downs
* The gates see only VDDD (1.08 V at worst), so the pull-downs are made wide
* and the cross-coupled PMOS narrow and long, or the PMOS would win the fight.
XMN1 YB A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMN2 Y AB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3

* cross-coupled loads
XMP1 YB Y VDD VDD sg13_hv_pmos w=0.5u l=1u
XMP2 Y YB VDD VDD sg13_hv_pmos w=0.5u l=1u

.ends level_up
