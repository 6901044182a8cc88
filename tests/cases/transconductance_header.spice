* supply of the known pair
.param vdd = 1.2
