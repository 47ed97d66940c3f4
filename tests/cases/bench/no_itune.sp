template without its tuning parameter
.param tstop = 45n
.end
