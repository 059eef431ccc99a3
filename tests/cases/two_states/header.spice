* stand-in for the sign-off header, with the supply and temperature of one corner
.param vdd=1.8
.temp 27
