* Select column 0 in the measured cycle and write 1 into it, its stored 0 inverted
.param select0=1 write0=1
