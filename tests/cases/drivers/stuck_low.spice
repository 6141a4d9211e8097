* inv_1 whose PMOS source is on VSS, so Y never rises
.subckt inv_1 A Y VDDH VDDL VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u
X1 Y A VSS VDDH sg13_hv_pmos w=1.5u l=0.4u
.ends inv_1
