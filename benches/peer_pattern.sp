* Peer pattern bench: the pattern of pattern.sp on the 16x8 full-swing peer
.include pattern_stimulus.inc

* Write bitline precharge times from the start of each cycle, as in peer_array_16x2.inc
.param wpre_rise=19n wpre_fall=35n

* Every write bitline starts precharged to VDDWB, as it idles between cycles
.ic v(xdut.wbl0)={vdd} v(xdut.wbln0)={vdd} v(xdut.wbl1)={vdd} v(xdut.wbln1)={vdd} v(xdut.wbl2)={vdd} v(xdut.wbln2)={vdd} v(xdut.wbl3)={vdd} v(xdut.wbln3)={vdd}
.ic v(xdut.wbl4)={vdd} v(xdut.wbln4)={vdd} v(xdut.wbl5)={vdd} v(xdut.wbln5)={vdd} v(xdut.wbl6)={vdd} v(xdut.wbln6)={vdd} v(xdut.wbl7)={vdd} v(xdut.wbln7)={vdd}

* Write bitline precharge (WPREB, active low) on until just before DRN falls and again from just
* after it rises, in every cycle
vwpreb wpreb 0 pulse(0 {vdd} {t0 + wpre_rise} {edge} {edge} {wpre_fall - wpre_rise - edge} {period})

xdut wwl0 wwl1 wwl2 wwl3 low wwl5 wwl6 wwl7 wwl8 low low low low low low low
+ rwl0 rwl1 rwl2 rwl3 low rwl5 rwl6 rwl7 rwl8 low low low low low low low
+ cle0 cle1 cle2 cle3 cle4 cle5 cle6 cle7 drn wpreb preb rde
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 grbl0 grbl1 grbl2 grbl3 grbl4 grbl5 grbl6 grbl7
+ vddwb vdd 0 peer_array_16x8
