* chopper: output polarity follows the excitation phase
.subckt chopper VDD VSS INP INN OUTP OUTN CH CHB

* straight (CH = 1); about 450 ohm at VCMO, 700 ohm at VCMO + 0.6 V, ss and -40 C
XMN1 INP CH  OUTP VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP1 INP CHB OUTP VDD sg13_hv_pmos w=12u l=0.4u ng=5
XMN2 INN CH  OUTN VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP2 INN CHB OUTN VDD sg13_hv_pmos w=12u l=0.4u ng=5

* crossed (CH = 0)
XMN3 INP CHB OUTN VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP3 INP CH  OUTN VDD sg13_hv_pmos w=12u l=0.4u ng=5
XMN4 INN CHB OUTP VSS sg13_hv_nmos w=6u l=0.45u ng=3
XMP4 INN CH  OUTP VDD sg13_hv_pmos w=12u l=0.4u ng=5
.ends chopper
