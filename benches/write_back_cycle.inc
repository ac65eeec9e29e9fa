* Write-back cycle of row 0 and its read-back
.param vdd=1.0

* Data of row 0 in each column, and the measured cycle's column select and write data
.param data0=0 data1=1 select0=0 select1=0 write0=1 write1=0

* Cycle times from t0, as in a write cycle of the array, then the read-back of row 0
.param edge=0.1n t0=1n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n eq_rise=36n
.param read_start=40n read_end=55n

* Supplies at the corner's VDD for the whole run
vvdd vdd 0 {vdd}
vvddwb vddwb 0 {vdd}

* Unused wordlines
vlow low 0 0

* Start state of every cell
.include row_start.inc

* Row 0 is the row farthest from the write periphery, which sits above row 15, so its cells see
* the longest stretch of write bitline between them and the drivers
vwwl0 wwl0 0 pwl(0 0 {t0 + wwl_rise} 0 {t0 + wwl_rise + edge} {vdd} {t0 + wwl_fall} {vdd} {t0 + wwl_fall + edge} 0)

* Column select and write data of the measured cycle
vcle0 cle0 0 {select0 * vdd}
vcle1 cle1 0 {select1 * vdd}
vwd0 wd0 0 {(select0 ? write0 : data0) * vdd}
vwd1 wd1 0 {(select1 ? write1 : data1) * vdd}

* Driver enable, low from DRN falling to DRN rising
vdrn drn 0 pwl(0 {vdd} {t0 + drn_fall} {vdd} {t0 + drn_fall + edge} 0 {t0 + drn_rise} 0 {t0 + drn_rise + edge} {vdd})

* Read wordline, RBL precharge and GRBL enable for the cycle and the read-back
vrwl0 rwl0 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t0 + read_start} 0 {t0 + read_start + edge} {vdd})
vpreb preb 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + rwl_fall} {vdd} {t0 + rwl_fall + edge} 0
+ {t0 + read_start} 0 {t0 + read_start + edge} {vdd})
vrde rde 0 pwl(0 0 {t0 + read_start} 0 {t0 + read_start + edge} {vdd})

* GRBL precharge and load of the level above
vglobal global 0 {vdd}
xgpre0 grbl0 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl0 grbl0 0 150f
xgpre1 grbl1 preb global global sky130_fd_pr__pfet_01v8 w=2 l=0.15
cgrbl1 grbl1 0 150f
