* Column logic of the full-swing peer. Every pMOS is low-Vt and 0.35 um long.
.subckt peer_logic CLE DRN WD RD D DB EN VDD VSS
* Inverters
XCLEBN CLEB CLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCLEBP CLEB CLE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XRDBN RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRDBP RDB RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDBP DB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XENN EN DRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XENP EN DRN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
* D = WD in the selected column, RDB in a half-selected one
XWDN WD CLE D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWDP WD CLEB D VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XRDN RDB CLEB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRDP RDB CLE D VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends peer_logic
