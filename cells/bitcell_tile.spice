* Bitcell tile
.subckt bitcell_tile WBL WBLN RBL WWL RWL Q QB VDD VSS
XCELL WBL WBLN RBL WWL RWL Q QB VDD VSS bitcell
.ends bitcell_tile
