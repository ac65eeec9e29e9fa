* Full-swing peer, 16 rows by 8 columns
* Written by tools/array_netlist.tcl 16 8 -dummy-columns -scheme peer
.subckt peer_array_16x8 WWL[0] WWL[1] WWL[2] WWL[3] WWL[4] WWL[5] WWL[6] WWL[7] WWL[8] WWL[9] WWL[10] WWL[11] WWL[12] WWL[13] WWL[14] WWL[15] RWL[0] RWL[1] RWL[2] RWL[3] RWL[4] RWL[5] RWL[6] RWL[7] RWL[8] RWL[9] RWL[10] RWL[11] RWL[12] RWL[13] RWL[14] RWL[15] CLE[0] CLE[1] CLE[2] CLE[3] CLE[4] CLE[5] CLE[6] CLE[7] DRN WPREB PREB RDE WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7] GRBL[0] GRBL[1] GRBL[2] GRBL[3] GRBL[4] GRBL[5] GRBL[6] GRBL[7] VDDWB VDD VSS
* Dummy column, left
XDUMMYL0 VDD VSS dummy_column
XDUMMYL1 VDD VSS dummy_column
XDUMMYL2 VDD VSS dummy_column
XDUMMYL3 VDD VSS dummy_column
XDUMMYL4 VDD VSS dummy_column
XDUMMYL5 VDD VSS dummy_column
XDUMMYL6 VDD VSS dummy_column
XDUMMYL7 VDD VSS dummy_column
XDUMMYL8 VDD VSS dummy_column
XDUMMYL9 VDD VSS dummy_column
XDUMMYL10 VDD VSS dummy_column
XDUMMYL11 VDD VSS dummy_column
XDUMMYL12 VDD VSS dummy_column
XDUMMYL13 VDD VSS dummy_column
XDUMMYL14 VDD VSS dummy_column
XDUMMYL15 VDD VSS dummy_column
XDUMMYL16 VDD VSS dummy_column
XDUMMYL17 VDD VSS dummy_column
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
* Column 2
XDUMMYB2 wbl2 wbln2 rbl2 VDD VSS dummy_row
XDUMMYT2 wbl2 wbln2 rbl2 VDD VSS dummy_row
XR0C2 wbl2 wbln2 rbl2 WWL[0] RWL[0] q0_2 qb0_2 VDD VSS bitcell
XR1C2 wbl2 wbln2 rbl2 WWL[1] RWL[1] q1_2 qb1_2 VDD VSS bitcell
XR2C2 wbl2 wbln2 rbl2 WWL[2] RWL[2] q2_2 qb2_2 VDD VSS bitcell
XR3C2 wbl2 wbln2 rbl2 WWL[3] RWL[3] q3_2 qb3_2 VDD VSS bitcell
XR4C2 wbl2 wbln2 rbl2 WWL[4] RWL[4] q4_2 qb4_2 VDD VSS bitcell
XR5C2 wbl2 wbln2 rbl2 WWL[5] RWL[5] q5_2 qb5_2 VDD VSS bitcell
XR6C2 wbl2 wbln2 rbl2 WWL[6] RWL[6] q6_2 qb6_2 VDD VSS bitcell
XR7C2 wbl2 wbln2 rbl2 WWL[7] RWL[7] q7_2 qb7_2 VDD VSS bitcell
XR8C2 wbl2 wbln2 rbl2 WWL[8] RWL[8] q8_2 qb8_2 VDD VSS bitcell
XR9C2 wbl2 wbln2 rbl2 WWL[9] RWL[9] q9_2 qb9_2 VDD VSS bitcell
XR10C2 wbl2 wbln2 rbl2 WWL[10] RWL[10] q10_2 qb10_2 VDD VSS bitcell
XR11C2 wbl2 wbln2 rbl2 WWL[11] RWL[11] q11_2 qb11_2 VDD VSS bitcell
XR12C2 wbl2 wbln2 rbl2 WWL[12] RWL[12] q12_2 qb12_2 VDD VSS bitcell
XR13C2 wbl2 wbln2 rbl2 WWL[13] RWL[13] q13_2 qb13_2 VDD VSS bitcell
XR14C2 wbl2 wbln2 rbl2 WWL[14] RWL[14] q14_2 qb14_2 VDD VSS bitcell
XR15C2 wbl2 wbln2 rbl2 WWL[15] RWL[15] q15_2 qb15_2 VDD VSS bitcell
XREAD2 rbl2 PREB RDE rd2 GRBL[2] VDD VSS local_read
XLOGIC2 CLE[2] DRN WD[2] rd2 d2 db2 en2 VDD VSS peer_logic
XPRE2 wbl2 wbln2 WPREB VDDWB wbl_precharge
XWRITE2 wbl2 wbln2 d2 db2 en2 DRN VDDWB VSS write_driver
* Column 3
XDUMMYB3 wbl3 wbln3 rbl3 VDD VSS dummy_row
XDUMMYT3 wbl3 wbln3 rbl3 VDD VSS dummy_row
XR0C3 wbl3 wbln3 rbl3 WWL[0] RWL[0] q0_3 qb0_3 VDD VSS bitcell
XR1C3 wbl3 wbln3 rbl3 WWL[1] RWL[1] q1_3 qb1_3 VDD VSS bitcell
XR2C3 wbl3 wbln3 rbl3 WWL[2] RWL[2] q2_3 qb2_3 VDD VSS bitcell
XR3C3 wbl3 wbln3 rbl3 WWL[3] RWL[3] q3_3 qb3_3 VDD VSS bitcell
XR4C3 wbl3 wbln3 rbl3 WWL[4] RWL[4] q4_3 qb4_3 VDD VSS bitcell
XR5C3 wbl3 wbln3 rbl3 WWL[5] RWL[5] q5_3 qb5_3 VDD VSS bitcell
XR6C3 wbl3 wbln3 rbl3 WWL[6] RWL[6] q6_3 qb6_3 VDD VSS bitcell
XR7C3 wbl3 wbln3 rbl3 WWL[7] RWL[7] q7_3 qb7_3 VDD VSS bitcell
XR8C3 wbl3 wbln3 rbl3 WWL[8] RWL[8] q8_3 qb8_3 VDD VSS bitcell
XR9C3 wbl3 wbln3 rbl3 WWL[9] RWL[9] q9_3 qb9_3 VDD VSS bitcell
XR10C3 wbl3 wbln3 rbl3 WWL[10] RWL[10] q10_3 qb10_3 VDD VSS bitcell
XR11C3 wbl3 wbln3 rbl3 WWL[11] RWL[11] q11_3 qb11_3 VDD VSS bitcell
XR12C3 wbl3 wbln3 rbl3 WWL[12] RWL[12] q12_3 qb12_3 VDD VSS bitcell
XR13C3 wbl3 wbln3 rbl3 WWL[13] RWL[13] q13_3 qb13_3 VDD VSS bitcell
XR14C3 wbl3 wbln3 rbl3 WWL[14] RWL[14] q14_3 qb14_3 VDD VSS bitcell
XR15C3 wbl3 wbln3 rbl3 WWL[15] RWL[15] q15_3 qb15_3 VDD VSS bitcell
XREAD3 rbl3 PREB RDE rd3 GRBL[3] VDD VSS local_read
XLOGIC3 CLE[3] DRN WD[3] rd3 d3 db3 en3 VDD VSS peer_logic
XPRE3 wbl3 wbln3 WPREB VDDWB wbl_precharge
XWRITE3 wbl3 wbln3 d3 db3 en3 DRN VDDWB VSS write_driver
* Column 4
XDUMMYB4 wbl4 wbln4 rbl4 VDD VSS dummy_row
XDUMMYT4 wbl4 wbln4 rbl4 VDD VSS dummy_row
XR0C4 wbl4 wbln4 rbl4 WWL[0] RWL[0] q0_4 qb0_4 VDD VSS bitcell
XR1C4 wbl4 wbln4 rbl4 WWL[1] RWL[1] q1_4 qb1_4 VDD VSS bitcell
XR2C4 wbl4 wbln4 rbl4 WWL[2] RWL[2] q2_4 qb2_4 VDD VSS bitcell
XR3C4 wbl4 wbln4 rbl4 WWL[3] RWL[3] q3_4 qb3_4 VDD VSS bitcell
XR4C4 wbl4 wbln4 rbl4 WWL[4] RWL[4] q4_4 qb4_4 VDD VSS bitcell
XR5C4 wbl4 wbln4 rbl4 WWL[5] RWL[5] q5_4 qb5_4 VDD VSS bitcell
XR6C4 wbl4 wbln4 rbl4 WWL[6] RWL[6] q6_4 qb6_4 VDD VSS bitcell
XR7C4 wbl4 wbln4 rbl4 WWL[7] RWL[7] q7_4 qb7_4 VDD VSS bitcell
XR8C4 wbl4 wbln4 rbl4 WWL[8] RWL[8] q8_4 qb8_4 VDD VSS bitcell
XR9C4 wbl4 wbln4 rbl4 WWL[9] RWL[9] q9_4 qb9_4 VDD VSS bitcell
XR10C4 wbl4 wbln4 rbl4 WWL[10] RWL[10] q10_4 qb10_4 VDD VSS bitcell
XR11C4 wbl4 wbln4 rbl4 WWL[11] RWL[11] q11_4 qb11_4 VDD VSS bitcell
XR12C4 wbl4 wbln4 rbl4 WWL[12] RWL[12] q12_4 qb12_4 VDD VSS bitcell
XR13C4 wbl4 wbln4 rbl4 WWL[13] RWL[13] q13_4 qb13_4 VDD VSS bitcell
XR14C4 wbl4 wbln4 rbl4 WWL[14] RWL[14] q14_4 qb14_4 VDD VSS bitcell
XR15C4 wbl4 wbln4 rbl4 WWL[15] RWL[15] q15_4 qb15_4 VDD VSS bitcell
XREAD4 rbl4 PREB RDE rd4 GRBL[4] VDD VSS local_read
XLOGIC4 CLE[4] DRN WD[4] rd4 d4 db4 en4 VDD VSS peer_logic
XPRE4 wbl4 wbln4 WPREB VDDWB wbl_precharge
XWRITE4 wbl4 wbln4 d4 db4 en4 DRN VDDWB VSS write_driver
* Column 5
XDUMMYB5 wbl5 wbln5 rbl5 VDD VSS dummy_row
XDUMMYT5 wbl5 wbln5 rbl5 VDD VSS dummy_row
XR0C5 wbl5 wbln5 rbl5 WWL[0] RWL[0] q0_5 qb0_5 VDD VSS bitcell
XR1C5 wbl5 wbln5 rbl5 WWL[1] RWL[1] q1_5 qb1_5 VDD VSS bitcell
XR2C5 wbl5 wbln5 rbl5 WWL[2] RWL[2] q2_5 qb2_5 VDD VSS bitcell
XR3C5 wbl5 wbln5 rbl5 WWL[3] RWL[3] q3_5 qb3_5 VDD VSS bitcell
XR4C5 wbl5 wbln5 rbl5 WWL[4] RWL[4] q4_5 qb4_5 VDD VSS bitcell
XR5C5 wbl5 wbln5 rbl5 WWL[5] RWL[5] q5_5 qb5_5 VDD VSS bitcell
XR6C5 wbl5 wbln5 rbl5 WWL[6] RWL[6] q6_5 qb6_5 VDD VSS bitcell
XR7C5 wbl5 wbln5 rbl5 WWL[7] RWL[7] q7_5 qb7_5 VDD VSS bitcell
XR8C5 wbl5 wbln5 rbl5 WWL[8] RWL[8] q8_5 qb8_5 VDD VSS bitcell
XR9C5 wbl5 wbln5 rbl5 WWL[9] RWL[9] q9_5 qb9_5 VDD VSS bitcell
XR10C5 wbl5 wbln5 rbl5 WWL[10] RWL[10] q10_5 qb10_5 VDD VSS bitcell
XR11C5 wbl5 wbln5 rbl5 WWL[11] RWL[11] q11_5 qb11_5 VDD VSS bitcell
XR12C5 wbl5 wbln5 rbl5 WWL[12] RWL[12] q12_5 qb12_5 VDD VSS bitcell
XR13C5 wbl5 wbln5 rbl5 WWL[13] RWL[13] q13_5 qb13_5 VDD VSS bitcell
XR14C5 wbl5 wbln5 rbl5 WWL[14] RWL[14] q14_5 qb14_5 VDD VSS bitcell
XR15C5 wbl5 wbln5 rbl5 WWL[15] RWL[15] q15_5 qb15_5 VDD VSS bitcell
XREAD5 rbl5 PREB RDE rd5 GRBL[5] VDD VSS local_read
XLOGIC5 CLE[5] DRN WD[5] rd5 d5 db5 en5 VDD VSS peer_logic
XPRE5 wbl5 wbln5 WPREB VDDWB wbl_precharge
XWRITE5 wbl5 wbln5 d5 db5 en5 DRN VDDWB VSS write_driver
* Column 6
XDUMMYB6 wbl6 wbln6 rbl6 VDD VSS dummy_row
XDUMMYT6 wbl6 wbln6 rbl6 VDD VSS dummy_row
XR0C6 wbl6 wbln6 rbl6 WWL[0] RWL[0] q0_6 qb0_6 VDD VSS bitcell
XR1C6 wbl6 wbln6 rbl6 WWL[1] RWL[1] q1_6 qb1_6 VDD VSS bitcell
XR2C6 wbl6 wbln6 rbl6 WWL[2] RWL[2] q2_6 qb2_6 VDD VSS bitcell
XR3C6 wbl6 wbln6 rbl6 WWL[3] RWL[3] q3_6 qb3_6 VDD VSS bitcell
XR4C6 wbl6 wbln6 rbl6 WWL[4] RWL[4] q4_6 qb4_6 VDD VSS bitcell
XR5C6 wbl6 wbln6 rbl6 WWL[5] RWL[5] q5_6 qb5_6 VDD VSS bitcell
XR6C6 wbl6 wbln6 rbl6 WWL[6] RWL[6] q6_6 qb6_6 VDD VSS bitcell
XR7C6 wbl6 wbln6 rbl6 WWL[7] RWL[7] q7_6 qb7_6 VDD VSS bitcell
XR8C6 wbl6 wbln6 rbl6 WWL[8] RWL[8] q8_6 qb8_6 VDD VSS bitcell
XR9C6 wbl6 wbln6 rbl6 WWL[9] RWL[9] q9_6 qb9_6 VDD VSS bitcell
XR10C6 wbl6 wbln6 rbl6 WWL[10] RWL[10] q10_6 qb10_6 VDD VSS bitcell
XR11C6 wbl6 wbln6 rbl6 WWL[11] RWL[11] q11_6 qb11_6 VDD VSS bitcell
XR12C6 wbl6 wbln6 rbl6 WWL[12] RWL[12] q12_6 qb12_6 VDD VSS bitcell
XR13C6 wbl6 wbln6 rbl6 WWL[13] RWL[13] q13_6 qb13_6 VDD VSS bitcell
XR14C6 wbl6 wbln6 rbl6 WWL[14] RWL[14] q14_6 qb14_6 VDD VSS bitcell
XR15C6 wbl6 wbln6 rbl6 WWL[15] RWL[15] q15_6 qb15_6 VDD VSS bitcell
XREAD6 rbl6 PREB RDE rd6 GRBL[6] VDD VSS local_read
XLOGIC6 CLE[6] DRN WD[6] rd6 d6 db6 en6 VDD VSS peer_logic
XPRE6 wbl6 wbln6 WPREB VDDWB wbl_precharge
XWRITE6 wbl6 wbln6 d6 db6 en6 DRN VDDWB VSS write_driver
* Column 7
XDUMMYB7 wbl7 wbln7 rbl7 VDD VSS dummy_row
XDUMMYT7 wbl7 wbln7 rbl7 VDD VSS dummy_row
XR0C7 wbl7 wbln7 rbl7 WWL[0] RWL[0] q0_7 qb0_7 VDD VSS bitcell
XR1C7 wbl7 wbln7 rbl7 WWL[1] RWL[1] q1_7 qb1_7 VDD VSS bitcell
XR2C7 wbl7 wbln7 rbl7 WWL[2] RWL[2] q2_7 qb2_7 VDD VSS bitcell
XR3C7 wbl7 wbln7 rbl7 WWL[3] RWL[3] q3_7 qb3_7 VDD VSS bitcell
XR4C7 wbl7 wbln7 rbl7 WWL[4] RWL[4] q4_7 qb4_7 VDD VSS bitcell
XR5C7 wbl7 wbln7 rbl7 WWL[5] RWL[5] q5_7 qb5_7 VDD VSS bitcell
XR6C7 wbl7 wbln7 rbl7 WWL[6] RWL[6] q6_7 qb6_7 VDD VSS bitcell
XR7C7 wbl7 wbln7 rbl7 WWL[7] RWL[7] q7_7 qb7_7 VDD VSS bitcell
XR8C7 wbl7 wbln7 rbl7 WWL[8] RWL[8] q8_7 qb8_7 VDD VSS bitcell
XR9C7 wbl7 wbln7 rbl7 WWL[9] RWL[9] q9_7 qb9_7 VDD VSS bitcell
XR10C7 wbl7 wbln7 rbl7 WWL[10] RWL[10] q10_7 qb10_7 VDD VSS bitcell
XR11C7 wbl7 wbln7 rbl7 WWL[11] RWL[11] q11_7 qb11_7 VDD VSS bitcell
XR12C7 wbl7 wbln7 rbl7 WWL[12] RWL[12] q12_7 qb12_7 VDD VSS bitcell
XR13C7 wbl7 wbln7 rbl7 WWL[13] RWL[13] q13_7 qb13_7 VDD VSS bitcell
XR14C7 wbl7 wbln7 rbl7 WWL[14] RWL[14] q14_7 qb14_7 VDD VSS bitcell
XR15C7 wbl7 wbln7 rbl7 WWL[15] RWL[15] q15_7 qb15_7 VDD VSS bitcell
XREAD7 rbl7 PREB RDE rd7 GRBL[7] VDD VSS local_read
XLOGIC7 CLE[7] DRN WD[7] rd7 d7 db7 en7 VDD VSS peer_logic
XPRE7 wbl7 wbln7 WPREB VDDWB wbl_precharge
XWRITE7 wbl7 wbln7 d7 db7 en7 DRN VDDWB VSS write_driver
* Dummy column, right
XDUMMYR0 VDD VSS dummy_column
XDUMMYR1 VDD VSS dummy_column
XDUMMYR2 VDD VSS dummy_column
XDUMMYR3 VDD VSS dummy_column
XDUMMYR4 VDD VSS dummy_column
XDUMMYR5 VDD VSS dummy_column
XDUMMYR6 VDD VSS dummy_column
XDUMMYR7 VDD VSS dummy_column
XDUMMYR8 VDD VSS dummy_column
XDUMMYR9 VDD VSS dummy_column
XDUMMYR10 VDD VSS dummy_column
XDUMMYR11 VDD VSS dummy_column
XDUMMYR12 VDD VSS dummy_column
XDUMMYR13 VDD VSS dummy_column
XDUMMYR14 VDD VSS dummy_column
XDUMMYR15 VDD VSS dummy_column
XDUMMYR16 VDD VSS dummy_column
XDUMMYR17 VDD VSS dummy_column
.ends peer_array_16x8
