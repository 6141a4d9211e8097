* lcbso_4 whose output stage is an instance of another cell
.subckt lcbso_4 CLK Y VDDH VDDL VSS
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XMP1 CLKB CLK VDDL VDDL sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
XMN2 X CLK VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XMN3 XB CLKB VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=2 m=1
XMP2 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMP3 XB X VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XOUT XB Y VDDH VDDL VSS inv_1
.ends lcbso_4
