* Full-swing peer, 16 rows by 2 columns
* Written by tools/array_netlist.tcl 16 2 -scheme peer
.subckt peer_array_16x2 WWL[0] WWL[1] WWL[2] WWL[3] WWL[4] WWL[5] WWL[6] WWL[7] WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6] RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] CLE[0] CLE[1] DRN WPREB PREB RDE WD[0] WD[1] GRBL[0] GRBL[1] VDDWB VDD VSS
* Column 0
XDUMMYB0 wbl0 wbln0 rbl0 VDD VSS dummy_row
XDUMMYT0 wbl0 wbln0 rbl0 VDD VSS dummy_row
XR0C0 wbl0 wbln0 rbl0 WWL[0] RWL[0] q0_0 qb0_0 VDD VSS bitcell
XR1C0 wbl0 wbln0 rbl0 WWL[1] RWL[1] q1_0 qb1_0 VDD VSS bitcell
XR2C0 wbl0 wbln0 rbl0 WWL[2] RWL[2] q2_0 qb2_0 VDD VSS bitcell
XR3C0 wbl0 wbln0 rbl0 WWL[3] RWL[3] q3_0 qb3_0 VDD VSS bitcell
XR4C0 wbl0 wbln0 rbl0 WWL[4] RWL[4] q4_0 qb4_0 VDD VSS bitcell
XR5C0 wbl0 wbln0 rbl0 WWL[5] RWL[5] q5_0 qb5_0 VDD VSS bitcell
XR6C0 wbl0 wbln0 rbl0 WWL[6] RWL[6] q6_0 qb6_0 VDD VSS bitcell
XR7C0 wbl0 wbln0 rbl0 WWL[7] RWL[7] q7_0 qb7_0 VDD VSS bitcell
XR8C0 wbl0 wbln0 rbl0 WWL[8] RWL[8] q8_0 qb8_0 VDD VSS bitcell
XR9C0 wbl0 wbln0 rbl0 WWL[9] RWL[9] q9_0 qb9_0 VDD VSS bitcell
XR10C0 wbl0 wbln0 rbl0 WWL[10] RWL[10] q10_0 qb10_0 VDD VSS bitcell
XR11C0 wbl0 wbln0 rbl0 WWL[11] RWL[11] q11_0 qb11_0 VDD VSS bitcell
XR12C0 wbl0 wbln0 rbl0 WWL[12] RWL[12] q12_0 qb12_0 VDD VSS bitcell
XR13C0 wbl0 wbln0 rbl0 WWL[13] RWL[13] q13_0 qb13_0 VDD VSS bitcell
XR14C0 wbl0 wbln0 rbl0 WWL[14] RWL[14] q14_0 qb14_0 VDD VSS bitcell
XR15C0 wbl0 wbln0 rbl0 WWL[15] RWL[15] q15_0 qb15_0 VDD VSS bitcell
XREAD0 rbl0 PREB RDE rd0 GRBL[0] VDD VSS local_read
XLOGIC0 CLE[0] DRN WD[0] rd0 d0 db0 en0 VDD VSS peer_logic
XPRE0 wbl0 wbln0 WPREB VDDWB wbl_precharge
XWRITE0 wbl0 wbln0 d0 db0 en0 DRN VDDWB VSS write_driver
* Column 1
XDUMMYB1 wbl1 wbln1 rbl1 VDD VSS dummy_row
XDUMMYT1 wbl1 wbln1 rbl1 VDD VSS dummy_row
XR0C1 wbl1 wbln1 rbl1 WWL[0] RWL[0] q0_1 qb0_1 VDD VSS bitcell
XR1C1 wbl1 wbln1 rbl1 WWL[1] RWL[1] q1_1 qb1_1 VDD VSS bitcell
XR2C1 wbl1 wbln1 rbl1 WWL[2] RWL[2] q2_1 qb2_1 VDD VSS bitcell
XR3C1 wbl1 wbln1 rbl1 WWL[3] RWL[3] q3_1 qb3_1 VDD VSS bitcell
XR4C1 wbl1 wbln1 rbl1 WWL[4] RWL[4] q4_1 qb4_1 VDD VSS bitcell
XR5C1 wbl1 wbln1 rbl1 WWL[5] RWL[5] q5_1 qb5_1 VDD VSS bitcell
XR6C1 wbl1 wbln1 rbl1 WWL[6] RWL[6] q6_1 qb6_1 VDD VSS bitcell
XR7C1 wbl1 wbln1 rbl1 WWL[7] RWL[7] q7_1 qb7_1 VDD VSS bitcell
XR8C1 wbl1 wbln1 rbl1 WWL[8] RWL[8] q8_1 qb8_1 VDD VSS bitcell
XR9C1 wbl1 wbln1 rbl1 WWL[9] RWL[9] q9_1 qb9_1 VDD VSS bitcell
XR10C1 wbl1 wbln1 rbl1 WWL[10] RWL[10] q10_1 qb10_1 VDD VSS bitcell
XR11C1 wbl1 wbln1 rbl1 WWL[11] RWL[11] q11_1 qb11_1 VDD VSS bitcell
XR12C1 wbl1 wbln1 rbl1 WWL[12] RWL[12] q12_1 qb12_1 VDD VSS bitcell
XR13C1 wbl1 wbln1 rbl1 WWL[13] RWL[13] q13_1 qb13_1 VDD VSS bitcell
XR14C1 wbl1 wbln1 rbl1 WWL[14] RWL[14] q14_1 qb14_1 VDD VSS bitcell
XR15C1 wbl1 wbln1 rbl1 WWL[15] RWL[15] q15_1 qb15_1 VDD VSS bitcell
XREAD1 rbl1 PREB RDE rd1 GRBL[1] VDD VSS local_read
XLOGIC1 CLE[1] DRN WD[1] rd1 d1 db1 en1 VDD VSS peer_logic
XPRE1 wbl1 wbln1 WPREB VDDWB wbl_precharge
XWRITE1 wbl1 wbln1 d1 db1 en1 DRN VDDWB VSS write_driver
.ends peer_array_16x2
