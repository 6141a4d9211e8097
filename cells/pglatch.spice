* pglatch: reference pass-gate latch on hv devices, transparent while CLK is high
* CLK swings to VDDH. MN1 and MP1 make CLKB, and the pass gate MN2 and MP2 carries D
* onto X while CLK is high. The clocked feedback MP4, MP5, MN5 and MN4 drives XB back
* onto X while CLK is low, so no write fights a keeper. MN6 and MP6 drive Q from XB.
* 12 transistors. VDDL is the row's track and is not used inside.
.subckt pglatch D CLK Q VDDH VDDL VSS
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XMP1 CLKB CLK VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XMN2 D CLK X VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP2 D CLKB X VDDH sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMN3 XB X VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XMP3 XB X VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XMP4 n1 XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP5 X CLK n1 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMN5 X CLKB n2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN4 n2 XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP6 Q XB VDDH VDDH sg13_hv_pmos w=0.6u l=0.8u ng=1 m=1
XMN6 Q XB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
.ends pglatch
