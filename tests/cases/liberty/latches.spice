* Test input of liberty::spare_latches, written for the test: pull-ups of the bit cell's size
* (0.42/0.25 um) that form latches, and others that do not
.subckt latches VDD VSS
* A storage cell of the array, named as the extraction labels it: not a spare
X1 q0_0 qb0_0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0798 ps=0.8 w=0.42 l=0.25
X2 VDD q0_0 qb0_0 VDD sky130_fd_pr__pfet_01v8 ad=0.0798 pd=0.8 as=0.1113 ps=1.37 w=0.42 l=0.25
* A dummy cell's latch, with drain and source in both orders: a spare
X3 net_b net_a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0798 ps=0.8 w=0.42 l=0.25
X4 VDD net_b net_a VDD sky130_fd_pr__pfet_01v8 ad=0.0798 pd=0.8 as=0.1113 ps=1.37 w=0.42 l=0.25
* One pull-up driving another, with nothing back: no latch
X5 net_d net_c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X6 net_e net_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* A latch of wider devices, as in the periphery: not a bit cell
X7 net_g net_f VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
X8 net_f net_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
* A latch of low-Vt devices: not a bit cell
X9 net_i net_h VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.25
X10 net_h net_i VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.25
.ends latches
