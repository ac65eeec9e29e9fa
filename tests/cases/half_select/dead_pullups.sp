* Hold VDDWB at VSS through the measured cycle, so the LSBD pull-ups of both columns are dead
.param vddwb_on=0
