* Write bitline precharge of the full-swing peer
.subckt wbl_precharge WBL WBLN WPREB VDDWB
XPL1 WBL WPREB PL VDDWB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPL2 PL WPREB VDDWB VDDWB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPR1 WBLN WPREB PR VDDWB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPR2 PR WPREB VDDWB VDDWB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends wbl_precharge
