* inv_4: 3.3 V inverter on hv devices, drive 4
* Each device is four fingers of inv_1's device.
.subckt inv_4 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=4 m=1
XMP Y A VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=4 m=1
.ends inv_4
