VPW capacitance at 1 MHz in the precharge state, second simulation of the bias pin's Liberty capacitance
{header}
.include "{netlist}"
xdut {ports} {cell}
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 dc 0 ac 1
{inputs}
.control
ac lin 1 1e6 1e6
let cap = -imag(i(vvpw)) / (2 * pi * 1e6)
echo "vpw_cap $&cap"
.endc
.end
