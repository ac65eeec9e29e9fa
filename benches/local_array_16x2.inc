* Low-swing array in the write-back cycle

* Both write bitlines start at VSS, where floating lines settle after a long idle
.ic v(xdut.wbl0)=0 v(xdut.wbln0)=0 v(xdut.wbl1)=0 v(xdut.wbln1)=0

* Equalizer: on while idle, off for the cycle and for the read-back
veq eq 0 pwl(0 {vdd} {t0} {vdd} {t0 + edge} 0 {t0 + eq_rise} 0 {t0 + eq_rise + edge} {vdd}
+ {t0 + read_start} {vdd} {t0 + read_start + edge} 0)

xdut wwl0 low low low low low low low low low low low low low low low
+ rwl0 low low low low low low low low low low low low low low low
+ cle0 cle1 drn eq preb rde wd0 wd1 grbl0 grbl1 vddwb vdd 0 local_array_16x2
