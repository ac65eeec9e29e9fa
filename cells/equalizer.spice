* Write bitline equalizer
.subckt equalizer WBL WBLN EQ EQB VPB VNB
XN WBL EQ WBLN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP WBL EQB WBLN VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends equalizer
