* lcbcvsl_4: conventional CVSL level-converting clock buffer, drive 4
* CLK swings to VDDL and Y to VDDH; Y is low while CLK is high, so the cell inverts as lcbso_4 does.
* MN1 and MP1 make CLKB on VDDL, with MP1's body in the VDDL well. The CVSL stage
* MN2, MN3, MP2 and MP3 drives the output inverter MN4 and MP4 from XB.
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
