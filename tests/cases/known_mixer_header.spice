* supply and temperature of the known mixer runs
.param vdd = 1.2
.temp 27
