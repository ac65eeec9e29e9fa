* Read port
.subckt read_port RBL RWL QB VSS
XRA RBL RWL MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRD MID QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends read_port
