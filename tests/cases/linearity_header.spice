* corner header of the linearity bench's tests, in place of the one that signoff writes
.param vdd=1.8
.temp 27
