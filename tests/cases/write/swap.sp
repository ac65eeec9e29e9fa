* Swap the data of row 0: column 0 stores 1 and column 1 stores 0
.param data0=1 data1=0
