* Corner header for the toy cells
.option method=gear reltol=1e-6
.temp 27
.param vdd=1.2
