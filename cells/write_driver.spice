* Write driver: two tristate inverters
.subckt write_driver WBL WBLN WD WDB WE WEB VDDWB VSS
XNLD WBL WDB NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XNL NL WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XNRD WBLN WD NR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XNR NR WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XPLD WBL WDB PL VDDWB sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
XPL PL WEB VDDWB VDDWB sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
XPRD WBLN WD PR VDDWB sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
XPR PR WEB VDDWB VDDWB sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
.ends write_driver
