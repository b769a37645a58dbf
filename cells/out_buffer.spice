* out_buffer: two-stage Miller follower for the off-chip load
.subckt out_buffer VDD VSS IB IN OUT

* bias
XMN0 IB IB VSS VSS sg13_hv_nmos w=5u l=2u
XMN1 PB IB VSS VSS sg13_hv_nmos w=5u l=2u
XMP0 PB PB VDD VDD sg13_hv_pmos w=10u l=1u

* tail, 30 uA
XMP3 TAIL PB VDD VDD sg13_hv_pmos w=30u l=1u ng=3

* input pair
* Large area keeps flicker noise and offset down. The bulk goes to TAIL (own
* n-well) to drop the threshold, which buys headroom at the top of the range.
XMP1 A OUT TAIL TAIL sg13_hv_pmos w=200u l=2u ng=20
XMP2 X IN TAIL TAIL sg13_hv_pmos w=200u l=2u ng=20

* mirror load
* Their flicker dominates at 1 kHz. Input-referred it falls as 1/L^2 at a fixed W/L,
* so they are long. Longer still costs phase margin at ff.
XMN3 A A VSS VSS sg13_hv_nmos w=19.2u l=8u ng=2
XMN4 X A VSS VSS sg13_hv_nmos w=19.2u l=8u ng=2

* output stage, 240 uA
XMN5 OUT X VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4
XMP5 OUT PB VDD VDD sg13_hv_pmos w=240u l=1u ng=24

* Miller compensation
XRZ X Z VSS rhigh w=1u l=1u
XCC Z OUT cap_cmim w=63u l=63u
Cwire_x X VSS 20f

.ends out_buffer
