import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/block/results/ihp-sg13g2/ectel_core/base"
CHECKS = ROOT / "block/checks.tcl"


def openroad(tmp_path, odb, body):
    if not odb.exists():
        pytest.fail(f"{odb} not found: run `make block` first")
    script = tmp_path / "case.tcl"
    script.write_text(f"read_db {odb}\nsource {CHECKS}\nset block [ord::get_db_block]\n{body}\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def liberty():
    libs = [Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            ROOT / "build/lib/ectel_typ_1p20V_25C.lib"]
    return "".join(f"read_liberty {lib}\n" for lib in libs)


def final(tmp_path, body):
    return openroad(tmp_path, RESULTS / "6_final.odb", body)


def refused(result, message):
    code, out = result
    assert code == 1, out
    assert message in out, out
    return out


def move(name, dx, dy):
    return (f"set inst [$block findInst {name}]\n"
            f"lassign [$inst getLocation] x y\n"
            f"$inst setLocation [expr {{$x + {dx}}}] [expr {{$y + {dy}}}]\n")


# rails

def test_rails_of_the_routed_block(tmp_path):
    code, out = final(tmp_path, "ectel_check_rails $block")
    assert code == 0, out
    assert "cell rails on followpins of their own nets" in out


def test_cell_one_kit_row_up_fails(tmp_path):
    refused(final(tmp_path, move("chain1", 0, 3780) + "ectel_check_rails $block"),
            "chain1/VDD (VDD) lies on a VSS followpin")


def test_cell_one_unit_off_its_rails_fails(tmp_path):
    for step in (1, -1):
        out = refused(final(tmp_path, move("chain1", 0, step) + "ectel_check_rails $block"),
                      "is off the VDD followpin")
        assert "chain1/VDD at" in out


def test_mirrored_cell_keeps_its_rails(tmp_path):
    code, out = final(tmp_path, "[$block findInst chain1] setOrient MY\nectel_check_rails $block")
    assert code == 0, out


def test_kit_cell_upside_down_fails(tmp_path):
    # flipped within its own row, not about its origin
    body = ("set inst [$block findInst cmos2]\n"
            "set place [$inst getLocation]\n"
            "$inst setOrient [expr {[$inst getOrient] eq \"R0\" ? \"MX\" : \"R0\"}]\n"
            "$inst setLocation {*}$place\n"
            "ectel_check_rails $block")
    refused(final(tmp_path, body), "cmos2/VSS (VSS) lies on a VDD followpin")


def test_rail_pin_on_no_net_fails(tmp_path):
    body = "[[$block findInst fan2] findITerm VSS] disconnect\nectel_check_rails $block"
    refused(final(tmp_path, body), "fan2/VSS is on no net")


def test_block_without_followpins_fails(tmp_path):
    body = ("foreach net [$block getNets] {\n"
            "  foreach swire [$net getSWires] { odb::dbSWire_destroy $swire }\n"
            "}\n"
            "ectel_check_rails $block")
    refused(final(tmp_path, body), "no Metal1 followpins")


# drivers of TEL nets

def test_tel_nets_of_the_routed_block(tmp_path):
    code, out = final(tmp_path, "ectel_check_drivers $block")
    assert code == 0, out
    assert "22 TEL nets driven only by TEL cells and block pins" in out


def test_tel_nets_are_dont_touch(tmp_path):
    body = ("foreach net [ectel_tel_nets $block] {\n"
            "  puts \"net [$net getName] [$net isDoNotTouch]\"\n"
            "}")
    code, out = final(tmp_path, body)
    assert code == 0, out
    nets = dict(line.split()[1:] for line in out.splitlines() if line.startswith("net "))
    assert {"VPW", "CK", "A0", "A0_N", "c0", "f0_n", "Y3_N"} <= set(nets)
    assert set(nets.values()) == {"1"}


def kit_buffer(name):
    master = "[[ord::get_db] findMaster sg13g2_buf_1]"
    return f"set buffer [odb::dbInst_create $block {master} {name}]\n"


def test_kit_buffer_on_a_rail_fails(tmp_path):
    body = (kit_buffer("planted")
            + "set rail [$block findNet c0]\n"
            "$rail setDoNotTouch 0\n"
            "set moved [odb::dbNet_create $block planted_net]\n"
            "[[$block findInst chain1] findITerm A] disconnect\n"
            "[[$block findInst chain1] findITerm A] connect $moved\n"
            "[$buffer findITerm A] connect $rail\n"
            "[$buffer findITerm X] connect $moved\n"
            "ectel_check_drivers $block")
    refused(final(tmp_path, body), "planted (sg13g2_buf_1) drives TEL net planted_net")


def test_kit_cell_on_vpw_fails(tmp_path):
    body = (kit_buffer("planted")
            + "set vpw [$block findNet VPW]\n"
            "$vpw setDoNotTouch 0\n"
            "[$buffer findITerm A] connect $vpw\n"
            "ectel_check_drivers $block")
    refused(final(tmp_path, body), "VPW reaches planted/A")


def test_vpw_pin_on_another_net_fails(tmp_path):
    body = ("set vpw [$block findNet VPW]\n"
            "$vpw setDoNotTouch 0\n"
            "set pin [[$block findInst fan0] findITerm VPW]\n"
            "$pin disconnect\n"
            "$pin connect [$block findNet VSS]\n"
            "ectel_check_drivers $block")
    refused(final(tmp_path, body), "fan0/VPW is not on net VPW")


def test_block_without_tel_cells_fails(tmp_path):
    body = ("foreach net [$block getNets] { $net setDoNotTouch 0 }\n"
            "foreach inst [$block getInsts] {\n"
            "  if {[ectel_is_tel $inst]} { odb::dbInst_destroy $inst }\n"
            "}\n"
            "ectel_check_drivers $block")
    refused(final(tmp_path, body), "no TEL nets")


# rows and taps on the floorplan before the tap step

def floorplan(tmp_path, body):
    return openroad(tmp_path, RESULTS / "2_2_floorplan_macro.odb", body)


def rows_of(out, site):
    return sorted(tuple(int(v) for v in line.split()[2:5])
                  for line in out.splitlines() if line.startswith(f"row {site} "))


PRINT_ROWS = ("foreach row [$block getRows] {\n"
              "  puts \"row [[$row getSite] getName] [$row getOrigin] [$row getSiteCount] [$row getOrient]\"\n"
              "}\n")


def test_flow_starts_two_row_rows_on_vss(tmp_path):
    code, out = floorplan(tmp_path, PRINT_ROWS)
    assert code == 0, out
    # initialize_floorplan puts the first ectel_2row row on the core's bottom edge (DR-18)
    assert rows_of(out, "ectel_2row")[0][:2] == (19200, 18900)


def test_rows_built_on_vdd_rails(tmp_path):
    code, out = floorplan(tmp_path, "ectel_build_rows ectel_2row\n" + PRINT_ROWS)
    assert code == 0, out
    rows = rows_of(out, "ectel_2row")
    assert [y for _, y, _ in rows] == [22680 + 7560 * k for k in range(7)]
    assert {(x, sites) for x, _, sites in rows} == {(19200, 200)}
    # the kit rows starting there are flipped, so VDD lies at their bottom edge
    kit = {line.split()[3]: line.split()[-1] for line in out.splitlines()
           if line.startswith("row CoreSite ")}
    assert {kit[str(y)] for _, y, _ in rows} == {"MX"}


def test_rows_without_the_site_fail(tmp_path):
    refused(floorplan(tmp_path, "ectel_build_rows nokit_site"), "no rows of site nokit_site")


def test_taps_at_their_pitch(tmp_path):
    body = ("ectel_build_rows ectel_2row\n"
            "ectel_place_taps ectel_tapiso_1 VPW 40.0\n"
            "foreach inst [$block getInsts] {\n"
            "  if {[[$inst getMaster] getName] eq \"ectel_tapiso_1\"} {\n"
            "    puts \"tap [$inst getLocation] [[[$inst findITerm VPW] getNet] getName]\"\n"
            "  }\n"
            "}")
    code, out = floorplan(tmp_path, body)
    assert code == 0, out
    taps = sorted(tuple(line.split()[1:]) for line in out.splitlines() if line.startswith("tap "))
    assert len(taps) == 21
    assert {x for x, _, _ in taps} == {"19200", "59040", "98880"}
    assert {net for _, _, net in taps} == {"VPW"}


def test_rows_without_a_vdd_pair_fail(tmp_path):
    body = ("foreach row [$block getRows] {\n"
            "  if {[$row getOrient] eq \"MX\"} { odb::dbRow_destroy $row }\n"
            "}\n"
            "ectel_build_rows ectel_2row")
    refused(floorplan(tmp_path, body), "no pair of kit rows with VDD at both outer edges")


def test_taps_without_their_master_fail(tmp_path):
    body = "ectel_build_rows ectel_2row\nectel_place_taps nokit_tap VPW 40.0"
    refused(floorplan(tmp_path, body), "no master nokit_tap")


def test_taps_without_their_net_fail(tmp_path):
    body = "ectel_build_rows ectel_2row\nectel_place_taps ectel_tapiso_1 NOKIT 40.0"
    refused(floorplan(tmp_path, body), "no net NOKIT")


# kit fill cells beside TEL cells (DR-15)

def test_fill_cells_beside_tel_cells(tmp_path):
    body = r"""
foreach inst [$block getInsts] {
  if {![ectel_is_tel $inst]} { continue }
  set a [$inst getBBox]
  foreach other [$block getInsts] {
    set name [[$other getMaster] getName]
    if {![regexp {^sg13g2_(fill|decap)} $name]} { continue }
    set b [$other getBBox]
    set rows [expr {min([$a yMax], [$b yMax]) > max([$a yMin], [$b yMin])}]
    set columns [expr {min([$a xMax], [$b xMax]) > max([$a xMin], [$b xMin])}]
    if {$rows && ([$b xMax] == [$a xMin] || [$b xMin] == [$a xMax])} {
      puts "side [$inst getName] $name"
    }
    if {$columns && ([$b yMax] == [$a yMin] || [$b yMin] == [$a yMax])} {
      puts "edge [$inst getName] $name"
    }
  }
}
"""
    code, out = final(tmp_path, body)
    assert code == 0, out
    lines = [line.split() for line in out.splitlines() if line.startswith(("side ", "edge "))]
    sides = {cell for kind, _, cell in lines if kind == "side"}
    edges = {cell for kind, _, cell in lines if kind == "edge"}
    assert sides & {"sg13g2_fill_1", "sg13g2_fill_2"}
    assert edges


# port buffering of the resizer (DR-19)

def buffered(tmp_path, body):
    return openroad(tmp_path, RESULTS / "3_2_place_iop.odb",
                    liberty() + body + "buffer_ports\nectel_check_drivers $block")


def test_port_buffers_keep_off_tel_nets(tmp_path):
    code, out = buffered(tmp_path, "")
    assert code == 0, out
    assert "Inserted 2 sg13g2_buf_1 input buffers" in out
    assert "Inserted 1 sg13g2_buf_1 output buffers" in out


def test_port_buffers_without_dont_touch_fail(tmp_path):
    code, out = buffered(tmp_path, "foreach net [$block getNets] { $net setDoNotTouch 0 }\n")
    assert code == 1
    # the buffer on the VPW pin leaves every pocket on the buffer's output net
    assert "ectel_tap_0/VPW is not on net VPW" in out
    assert "drives TEL net" in out


def test_rows_on_the_core_edge_pass_the_placer_but_not_the_rails(tmp_path):
    # the two-row rows where initialize_floorplan puts them, from the core's bottom edge
    body = r"""
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "ectel_2row"} {
    set site [$row getSite]
    odb::dbRow_destroy $row
  }
}
for {set k 0} {$k < 8} {incr k} {
  odb::dbRow_create $block "edge_row_$k" $site 19200 [expr {18900 + 7560 * $k}] R0 HORIZONTAL 200 480
}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "ectel_tapiso_1"} {
    lassign [$inst getLocation] x y
    $inst setPlacementStatus PLACED
    $inst setLocation $x [expr {$y - 3780}]
    $inst setPlacementStatus FIRM
  }
}
detailed_placement
check_placement -verbose
puts "placer accepted"
foreach name {chain0 chain1 fan0 fan1} {
  puts "at $name [lindex [[$block findInst $name] getLocation] 1]"
}
global_connect
"""
    code, out = openroad(tmp_path, RESULTS / "3_3_place_gp.odb", liberty() + body + "ectel_check_rails $block")
    assert "placer accepted" in out, out
    heights = {int(line.split()[2]) for line in out.splitlines() if line.startswith("at ")}
    assert all((y - 18900) % 7560 == 0 for y in heights)
    assert code == 1
    assert "(VDD) lies on a VSS followpin" in out
