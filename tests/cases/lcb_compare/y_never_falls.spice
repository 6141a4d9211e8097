* Planted: lcbso_4 with the gate of MN4 on VSS, so Y never falls
.subckt lcbso_4 CLK Y VDDH VDDL VSS
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=0.925u l=0.45u ng=1 m=1
XMP1 CLKB CLK VDDL VDDL sg13_hv_pmos w=9.6u l=0.4u ng=16 m=1
XMN2 X CLK VSS VSS sg13_hv_nmos w=2.05u l=0.45u ng=2 m=1
XMN3 XB CLKB VSS VSS sg13_hv_nmos w=6.4u l=0.45u ng=4 m=1
XMP2 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=1.45u ng=1 m=1
XMP3 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.515u ng=1 m=1
XMN4 Y VSS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=25 m=1
XMP4 Y XB VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=4 m=1
.ends lcbso_4
