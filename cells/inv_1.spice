* inv_1: 3.3 V inverter on hv devices
.subckt inv_1 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
.ends inv_1
