* Read the other way round: column 0 reads 1 and column 1 reads 0
.param swap=1
