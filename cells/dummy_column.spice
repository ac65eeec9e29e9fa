* Dummy column, one row
.subckt dummy_column VDD VSS
XCELL VSS VSS VSS VSS VSS Q QB VDD VSS bitcell
.ends dummy_column
