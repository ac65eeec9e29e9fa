* Half-select bench: write-back cycle of row 0, read back through GRBL
.include write_back_cycle.inc
.include local_array_16x2.inc
.include half_select_readback.inc
