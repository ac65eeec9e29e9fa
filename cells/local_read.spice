* Local read circuit
.subckt local_read RBL PREB RDE RD GRBL VDD VSS
XPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XINVP RD RBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XINVN RD RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XFOOT MID RD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XENABLE GRBL RDE MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends local_read
