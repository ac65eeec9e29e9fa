* Write-back cycle of row 0 and its read-back
.param vdd=1.0

* Data of row 0 in each column, and the measured cycle's column select and write data
.param data0=0 data1=1 select0=0 select1=0 write0=1 write1=0

* Preset through the ports: every row at the operating point, then row 0 alone
.param edge=0.1n preset_scale=0.7 write_scale=1.3 rows_close=0.2n row_open=3n row_close=10n

* Join the bitlines, then pull both to VSS through the LSBD with VDDWB at VSS
.param join=10.2n discharge_end=13.2n supply_back=15.2n vddwb_on=1

* Measured cycle from t0, and the read-back
.param t0=15.7n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n eq_rise=36n
.param read_start=40n read_end=55n

* Hold VDD at 70 % (0.7 V) at the operating point. At full VDD the write driver cannot
* overpower 16 open cells at the hot corners, and the operating point can leave cells in
* the other state. VDDWB stays at VDD, 0.3 V above EQB, so that the equalizer pMOS stays off.
vvdd vdd 0 pwl(0 {preset_scale * vdd} {rows_close} {preset_scale * vdd} {rows_close + 2 * edge} {vdd})

* Raise VDDWB to 130 % (1.3 V) for the write of row 0, because the pfet_01v8 pull-ups of the
* write driver give about 1 uA at sf_m40 at 1.0 V. Raise it only once WDB has settled (about
* 3 ns at ss_m40 on the extraction), or the pull-up whose gate is at VDD conducts. The write
* lasts 7 ns, which the slowest mismatch samples at ss_m40 need to pull WBL down through WDB.
vvddwb vddwb 0 pwl(0 {vdd} {row_open} {vdd} {row_open + edge} {write_scale * vdd}
+ {join} {write_scale * vdd} {join + edge} 0 {supply_back} 0 {supply_back + edge} {vddwb_on * vdd})

* Unused read wordlines
vlow low 0 0

* Row 0 is the row farthest from the LSBD, which sits above row 15, so its cells see the
* longest stretch of write bitline between them and the pull-ups
vwwl0 wwl0 0 pwl(0 {vdd} {rows_close} {vdd} {rows_close + edge} 0
+ {row_open} 0 {row_open + edge} {vdd} {row_close} {vdd} {row_close + edge} 0
+ {t0 + wwl_rise} 0 {t0 + wwl_rise + edge} {vdd} {t0 + wwl_fall} {vdd} {t0 + wwl_fall + edge} 0)
vwwl_rest wwl_rest 0 pwl(0 {vdd} {rows_close} {vdd} {rows_close + edge} 0)

* Write data: the opposite of row 0 into every row, then row 0's own, then the cycle's
vwd0 wd0 0 pwl(0 {(1 - data0) * vdd} {rows_close + edge} {(1 - data0) * vdd} {rows_close + 2 * edge} {data0 * vdd}
+ {supply_back} {data0 * vdd} {supply_back + edge} {(select0 ? write0 : data0) * vdd})
vwd1 wd1 0 pwl(0 {(1 - data1) * vdd} {rows_close + edge} {(1 - data1) * vdd} {rows_close + 2 * edge} {data1 * vdd}
+ {supply_back} {data1 * vdd} {supply_back + edge} {(select1 ? write1 : data1) * vdd})

* Column select: high for the preset, low while the bitlines discharge, then the cycle's choice.
* CLE rises with DRN at the end of the discharge, so that both NOR inputs pull LE down
* before VDDWB returns.
vcle0 cle0 0 pwl(0 {vdd} {join} {vdd} {join + edge} 0 {discharge_end} 0 {discharge_end + edge} {vdd}
+ {supply_back} {vdd} {supply_back + edge} {select0 * vdd})
vcle1 cle1 0 pwl(0 {vdd} {join} {vdd} {join + edge} 0 {discharge_end} 0 {discharge_end + edge} {vdd}
+ {supply_back} {vdd} {supply_back + edge} {select1 * vdd})

* Driver enable: low for the preset write and while VDDWB is at VSS, then the measured cycle
vdrn drn 0 pwl(0 0 {discharge_end} 0 {discharge_end + edge} {vdd}
+ {t0 + drn_fall} {vdd} {t0 + drn_fall + edge} 0 {t0 + drn_rise} 0 {t0 + drn_rise + edge} {vdd})

* Equalizer: joins the unequal bitlines after the preset, and opens for the cycle and the read
veq eq 0 pwl(0 0 {join} 0 {join + edge} {vdd}
+ {t0} {vdd} {t0 + edge} 0 {t0 + eq_rise} 0 {t0 + eq_rise + edge} {vdd}
+ {t0 + read_start} {vdd} {t0 + read_start + edge} 0)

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

xdut wwl0 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ rwl0 low low low low low low low low low low low low low low low
+ cle0 cle1 drn eq preb rde wd0 wd1 grbl0 grbl1 vddwb vdd 0 local_array_16x2
