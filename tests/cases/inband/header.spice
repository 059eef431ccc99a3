* stand-in kit header of the in-band bench's failure cases: the supply only
.param vdd=1.8
