* Dummy row, one column
.subckt dummy_row WBL WBLN RBL VDD VSS
XCELL WBL WBLN RBL VSS VSS Q QB VDD VSS bitcell
.ends dummy_row
