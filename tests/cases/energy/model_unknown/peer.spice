* Peer lines for the hand calculation tests
.subckt peer WPREB VSS VDDWB
C0 wbl0 VSS 2e-14
X0 wbl0 WPREB VDDWB VDDWB sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=0.5 ps=2 w=1 l=0.35
C1 wbln1__2 VSS 2e-14
R0 wbln1 wbln1__2 8
X1 d en wbln1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=1 ps=3 w=1 l=0.15
C2 wbl1 VSS 3e-14
C3 wbln0 VSS 3e-14
.ends peer
