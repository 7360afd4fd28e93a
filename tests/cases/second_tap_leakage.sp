ectel_tapiso_1 supply current at the DC operating point, second simulation of the tap's leakage
{header}
.include "{netlist}"
xdut {ports} ectel_tapiso_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
.op
.end
