* level_down: VDD logic to VDDD logic
.subckt level_down VDD VSS VDDD A Y

XMP1 AB A VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN1 AB A VSS VSS sg13_hv_nmos w=1u l=0.45u

* output inverter on VDDD
XMP2 Y AB VDDD VDDD sg13_hv_pmos w=2u l=0.4u
XMN2 Y AB VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends level_down
