* sample-and-hold: one transmission gate and 4 pF per side
.subckt sample_hold VDD VSS INP INN OUTP OUTN SH SHB

* with the chopper in series, tau is about 6 ns into 4 pF: 0.1% needs 40 ns of the 250 ns window
XMN1 INP SH  OUTP VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP1 INP SHB OUTP VDD sg13_hv_pmos w=12u l=0.4u ng=5
XMN2 INN SH  OUTN VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP2 INN SHB OUTN VDD sg13_hv_pmos w=12u l=0.4u ng=5

* hold capacitors, four 1 pF units a side for matching
XCP1 OUTP VSS cap_cmim w=25.77u l=25.77u
XCP2 OUTP VSS cap_cmim w=25.77u l=25.77u
XCP3 OUTP VSS cap_cmim w=25.77u l=25.77u
XCP4 OUTP VSS cap_cmim w=25.77u l=25.77u
XCN1 OUTN VSS cap_cmim w=25.77u l=25.77u
XCN2 OUTN VSS cap_cmim w=25.77u l=25.77u
XCN3 OUTN VSS cap_cmim w=25.77u l=25.77u
XCN4 OUTN VSS cap_cmim w=25.77u l=25.77u

* hold nodes run to the buffers
Cwire_p OUTP VSS 30f
Cwire_n OUTN VSS 30f
.ends sample_hold
