* Low-swing array lines for the hand calculation tests
.subckt array WWL VSS VDDWB
R0 wbln0 wbln0__1 12.5
C0 wbln0 VSS 1e-14
C1 wbln0__1 wbl0 2e-15
C2 wbln0 wbln0__1 5e-15
X0 q WWL wbln0__1 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=1 ps=3 w=1 l=0.15
R1 wbl1 a_12_34 40
X1 wbl1 rd p VDDWB sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=0.5 ps=2 w=1 l=0.15
C4 wbl0 VSS 3e-14
C5 wbln1 VSS 3e-14
.ends array
