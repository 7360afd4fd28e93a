VPW capacitance of the tap_vpw net by part, small signal at 1 MHz
{header}
.include "{tap}"
.include "{buffer}"
vvdd vdd 0 {vdd}

vtap vpw_tap 0 dc 0 ac 1
xtap vdd 0 vpw_tap ectel_tapiso_1

vdut vpw_dut 0 dc 0 ac 1
xdut y y_n a a_n ck vdd 0 vpw_dut ectel_buf_1
va a 0 {a}
va_n a_n 0 {a_n}
vck ck 0 {ck}

vwell_tap well_tap 0 dc 0 ac 1
xwell_tap well_tap vdd dpwdnw aw={tap_aw}p pw={tap_pw}u
vwell_dut well_dut 0 dc 0 ac 1
xwell_dut well_dut vdd dpwdnw aw={dut_aw}p pw={dut_pw}u

.control
ac lin 1 1e6 1e6
let c_tap = -imag(i(vtap)) / (2 * pi * 1e6)
let c_dut = -imag(i(vdut)) / (2 * pi * 1e6)
let c_well_tap = -imag(i(vwell_tap)) / (2 * pi * 1e6)
let c_well_dut = -imag(i(vwell_dut)) / (2 * pi * 1e6)
echo "c_tap = $&c_tap"
echo "c_dut = $&c_dut"
echo "c_well_tap = $&c_well_tap"
echo "c_well_dut = $&c_well_dut"
.endc
.end
