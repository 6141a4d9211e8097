* wplatch with its output inverter placed as an instance of inv_1
.subckt wplatch D CLK Q VDDH VDDL VSS
XMP1 SB S VDDH VDDH sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
XMN1 SB S VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
XMP2 S SB VDDH VDDH sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
XMN2 S SB VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
XMN3 D CLK S VSS sg13_hv_nmos w=3.2u l=0.45u ng=2 m=1
XMN4 SB CLK n1 VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XMN5 n1 D VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XOUT SB Q VDDH VDDL VSS inv_1
.ends wplatch
