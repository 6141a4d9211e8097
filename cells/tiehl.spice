* tiehl: tie-high and tie-low outputs on hv devices
* MP1 is a diode that holds n1 high, so MN1 pulls LO low and MP2 pulls HI high;
* no gate is tied to a rail directly.
.subckt tiehl HI LO VDDH VDDL VSS
XMP1 n1 n1 VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMN1 LO n1 VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XMP2 HI LO VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends tiehl
