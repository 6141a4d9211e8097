* inv_1 on a model that no kit holds
.subckt inv_1 A Y VDDH VDDL VSS
X0 Y A VSS VSS nokit_nmos w=0.75u l=0.45u
X1 Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u
.ends inv_1
