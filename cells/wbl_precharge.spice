* Write bitline precharge of the full-swing peer
.subckt wbl_precharge WBL WBLN WPREB VDDWB
XPL WBL WPREB VDDWB VDDWB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPR WBLN WPREB VDDWB VDDWB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends wbl_precharge
