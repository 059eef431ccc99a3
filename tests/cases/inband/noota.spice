* A hand-written netlist that holds no subcircuit named ota.
.subckt amp inp inn out ibias clk vdd vss
bamp out vss v=1e5*(v(inp)-v(inn))
.ends amp
