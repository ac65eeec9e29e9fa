* Full-swing peer in the write-back cycle
.param wpre_rise=19n wpre_fall=35n

* Both write bitlines start precharged to VDDWB, as they idle
.ic v(xdut.wbl0)={vdd} v(xdut.wbln0)={vdd} v(xdut.wbl1)={vdd} v(xdut.wbln1)={vdd}

* Write bitline precharge: on while idle and for the read-back, off from just before DRN falls
* until just after it rises
vwpreb wpreb 0 pwl(0 0 {t0 + wpre_rise} 0 {t0 + wpre_rise + edge} {vdd} {t0 + wpre_fall} {vdd}
+ {t0 + wpre_fall + edge} 0)

xdut wwl0 low low low low low low low low low low low low low low low
+ rwl0 low low low low low low low low low low low low low low low
+ cle0 cle1 drn wpreb preb rde wd0 wd1 grbl0 grbl1 vddwb vdd 0 peer_array_16x2
