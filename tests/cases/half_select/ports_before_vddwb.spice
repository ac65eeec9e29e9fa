* Array netlist with the port list from before the write periphery, without VDDWB
.subckt local_array_16x2 WWL[0] WWL[1] WWL[2] WWL[3] WWL[4] WWL[5] WWL[6] WWL[7] WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6] RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] CLE[0] CLE[1] DRN EQ PREB RDE WD[0] WD[1] GRBL[0] GRBL[1] VDD VSS
RLEAK VDD VSS 1G
.ends local_array_16x2
