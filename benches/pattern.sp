* Pattern bench: eight writes with write-back and eight reads on the 16x8 array
.include pattern_stimulus.inc

* Every write bitline starts at VSS
.ic v(xdut.wbl0)=0 v(xdut.wbln0)=0 v(xdut.wbl1)=0 v(xdut.wbln1)=0 v(xdut.wbl2)=0 v(xdut.wbln2)=0 v(xdut.wbl3)=0 v(xdut.wbln3)=0
.ic v(xdut.wbl4)=0 v(xdut.wbln4)=0 v(xdut.wbl5)=0 v(xdut.wbln5)=0 v(xdut.wbl6)=0 v(xdut.wbln6)=0 v(xdut.wbl7)=0 v(xdut.wbln7)=0

* Equalizer off from the start of every cycle until just after DRN rises
veq eq 0 pulse({vdd} 0 {t0} {edge} {edge} {eq_rise - edge} {period})

xdut wwl0 wwl1 wwl2 wwl3 low wwl5 wwl6 wwl7 wwl8 low low low low low low low
+ rwl0 rwl1 rwl2 rwl3 low rwl5 rwl6 rwl7 rwl8 low low low low low low low
+ cle0 cle1 cle2 cle3 cle4 cle5 cle6 cle7 drn eq preb rde
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 local_array_16x8
