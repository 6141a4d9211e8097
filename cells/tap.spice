* tap: VDDH well, VDDL well and substrate ties, with no device
.subckt tap VDDH VDDL VSS
.ends tap
