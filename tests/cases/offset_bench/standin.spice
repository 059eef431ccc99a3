* ideal stand-in for the ota on the offset bench's stopping cases
.subckt ota inp inn out ibias clk vdd vss
emiddle middle vss vdd vss 0.5
eamp out middle inp inn 1e7
rbias ibias vss 10k
.ends
