* lcbcvsl_4: conventional CVSL clock buffer
.subckt lcbcvsl_4 CLK Y VDDH VDDL VSS
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=3.615u l=0.45u ng=3 m=1
XMP1 CLKB CLK VDDL VDDL sg13_hv_pmos w=9.6u l=0.4u ng=16 m=1
XMN2 X CLK VSS VSS sg13_hv_nmos w=6.775u l=0.45u ng=5 m=1
XMN3 XB CLKB VSS VSS sg13_hv_nmos w=10.885u l=0.45u ng=7 m=1
XMP2 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP3 XB X VDDH VDDH sg13_hv_pmos w=0.48u l=0.4u ng=1 m=1
XMN4 Y XB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=2 m=1
XMP4 Y XB VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=4 m=1
.ends lcbcvsl_4
