* Low-swing bitline driver
.subckt lsbd WBL WBLN LE RD RDB VDDWB VSS
* Pull-ups from VDDWB, low-Vt
XUPL VDDWB LE UPL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XUPLD UPL RDB WBL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XUPRD UPR RD WBLN VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
* Pull-downs
XDNLD WBL RD DNL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XDNL DNL LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XDNRD WBLN RDB DNR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XDNR DNR LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends lsbd
