ectel_tapiso_1 capacitance seen from VPW, gates on VDD
.lib cornerMOSlv.lib mos_tt
.include ../extracted/ectel_tapiso_1.spice
xtap vdd 0 vpw ectel_tapiso_1
vdd vdd 0 1.2
vpw vpw 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let cap_ff = -imag(i(vpw)) / (2 * pi * 1e6) * 1e15
echo "tap_cap_ff = $&cap_ff"
.endc
.end
