* Column logic
.subckt column_logic CLE DRN EQ WD RD LE WE WEB RDB WDB EQB VDD VSS
* Inverters
XCLEBN CLEB CLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCLEBP CLEB CLE VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XWDBN WDB WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWDBP WDB WD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XEQBN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEQBP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XRDBN RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRDBP RDB RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XWEBN WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWEBP WEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
* LE = NOR(CLE, DRN)
XLEN1 LE CLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLEN2 LE DRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLEP1 LEMID CLE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
XLEP2 LE DRN LEMID VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
* WE = NOR(CLEB, DRN)
XWEN1 WE CLEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWEN2 WE DRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWEP1 WEMID CLEB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
XWEP2 WE DRN WEMID VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
.ends column_logic
