* buf_2: 3.3 V buffer on hv devices, drive 2
* MN1 and MP1 have inv_1's sizes, so A loads its driver as inv_1 does and AB drives
* the output stage, two fingers of each, at a fanout of two.
.subckt buf_2 A Y VDDH VDDL VSS
XMN1 AB A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XMP1 AB A VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
XMN2 Y AB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 m=1
XMP2 Y AB VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=2 m=1
.ends buf_2
