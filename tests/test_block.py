import os
import re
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
    body = ("foreach inst [$block getInsts] { puts \"cell [ectel_is_tel $inst]\" }\n"
            "ectel_check_rails $block")
    code, out = final(tmp_path, body)
    assert code == 0, out
    cells = [line.split()[1] for line in out.splitlines() if line.startswith("cell ")]
    rails = 3 * cells.count("1") + 2 * cells.count("0")
    assert f"ectel: {rails} cell rails on followpins of their own nets" in out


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


def rails_per_master(out):
    counts = {}
    for line in out.splitlines():
        if line.startswith("cell "):
            _, master, rails = line.split()
            counts.setdefault(master, set()).add(int(rails))
    return counts


def test_every_cell_shows_all_its_rails(tmp_path):
    body = r"""
set followpins [ectel_followpins $block Metal1]
set band [ectel_band_height $followpins]
set row [ectel_kit_row_height $block]
puts "band $band row $row"
foreach inst [$block getInsts] {
  set rails 0
  foreach mterm [[$inst getMaster] getMTerms] {
    if {[ectel_is_supply $mterm]} {
      incr rails [llength [lindex [ectel_pin_rails $inst $mterm Metal1 $row $band] 1]]
    }
  }
  puts "cell [[$inst getMaster] getName] $rails"
}
"""
    code, out = final(tmp_path, body)
    assert code == 0, out
    assert "band 440 row 3780" in out
    counts = rails_per_master(out)
    assert {"ectel_buf_1", "ectel_tapiso_1", "sg13g2_buf_1", "sg13g2_fill_1"} <= set(counts)
    for master, rails in counts.items():
        assert rails == ({3} if master.startswith("ectel_") else {2}), master


# the followpin of net at y is left only outside the spans of x
def cut_followpin(net, y, spans):
    cuts = " ".join(f"{{{x0} {x1}}}" for x0, x1 in spans)
    return f"""
foreach swire [[$block findNet {net}] getSWires] {{
  foreach wire [$swire getWires] {{
    if {{[$wire isVia] || [$wire getWireShapeType] ne "FOLLOWPIN" || [$wire yMin] > {y} || [$wire yMax] < {y}}} {{
      continue
    }}
    set layer [$wire getTechLayer]
    lassign [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]] x0 y0 x1 y1
    odb::dbSBox_destroy $wire
    foreach cut {{{cuts}}} {{
      odb::dbSBox_create $swire $layer $x0 $y0 [lindex $cut 0] $y1 FOLLOWPIN
      set x0 [lindex $cut 1]
    }}
    odb::dbSBox_create $swire $layer $x0 $y0 $x1 $y1 FOLLOWPIN
  }}
}}
"""


def test_vss_followpin_cut_under_two_buffers_fails(tmp_path):
    # fan2 and fan1 abut in the row at 22680, their VSS rail at 26460 (DR-34)
    body = cut_followpin("VSS", 26460, [(71040, 85440)]) + "ectel_check_rails $block"
    out = refused(final(tmp_path, body), "fan2/VSS at 71040 26240 78240 26680 lies on no VSS followpin")
    assert "fan1/VSS at 78240 26240 85440 26680 lies on no VSS followpin" in out
    assert "ectel: 2 rail faults" in out


def test_vss_followpin_cut_under_part_of_a_buffer_fails(tmp_path):
    # fan2 spans 71040 to 78240; its rail still overlaps the followpin on both sides
    body = cut_followpin("VSS", 26460, [(74000, 76000)]) + "ectel_check_rails $block"
    out = refused(final(tmp_path, body), "fan2/VSS at 71040 26240 78240 26680 has no VSS followpin from 74000")
    assert "ectel: 1 rail faults" in out


# chain1 placed again on a copy of ectel_buf_1 in the case's database, less the
# boxes of skip (pin, x0, y0) and with the Metal1 boxes of added (pin, x0, y0, x1, y1)
def copied_master(skip, added=()):
    skipped = " ".join(f"{pin}/{x0}/{y0}" for pin, x0, y0 in skip)
    extra = "".join(f"odb::dbBox_create [lindex [[$copy findMTerm {pin}] getMPins] 0] "
                    f"[[[ord::get_db] getTech] findLayer Metal1] {x0} {y0} {x1} {y1}\n"
                    for pin, x0, y0, x1, y1 in added)
    return f"""
set source [[ord::get_db] findMaster ectel_buf_1]
set copy [odb::dbMaster_create [$source getLib] ectel_buf_1_copy]
$copy setWidth [$source getWidth]
$copy setHeight [$source getHeight]
$copy setType [$source getType]
$copy setSite [$source getSite]
foreach mterm [$source getMTerms] {{
  set term [odb::dbMTerm_create $copy [$mterm getName] [$mterm getIoType] [$mterm getSigType]]
  foreach mpin [$mterm getMPins] {{
    set pin [odb::dbMPin_create $term]
    foreach box [$mpin getGeometry] {{
      if {{[lsearch {{{skipped}}} "[$mterm getName]/[$box xMin]/[$box yMin]"] >= 0}} {{
        continue
      }}
      odb::dbBox_create $pin [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
    }}
  }}
}}
{extra}$copy setFrozen
foreach net [$block getNets] {{ $net setDoNotTouch 0 }}
set old [$block findInst chain1]
set inst [odb::dbInst_create $block $copy copy1]
$inst setOrient [$old getOrient]
$inst setLocation {{*}}[$old getLocation]
$inst setPlacementStatus PLACED
foreach name {{VDD VSS}} {{
  [$inst findITerm $name] connect [[$old findITerm $name] getNet]
}}
odb::dbInst_destroy $old
"""


def test_copied_master_keeps_its_rails(tmp_path):
    code, out = final(tmp_path, copied_master([]) + "ectel_check_rails $block")
    assert code == 0, out


@pytest.mark.parametrize("x0", [0, 3890])
def test_buffer_without_one_vss_rail_box_fails(tmp_path, x0):
    body = copied_master([("VSS", x0, 3560)]) + "ectel_check_rails $block"
    out = refused(final(tmp_path, body), "copy1 (ectel_buf_1_copy) shows 2 rails, fewer than 3")
    assert "ectel: 1 rail faults" in out


@pytest.mark.parametrize("gap", [0, 1])
def test_vss_rail_joined_only_without_a_gap(tmp_path, gap):
    body = (copied_master([("VSS", 3890, 3560)], [("VSS", 3890 + gap, 3560, 7200, 4000)])
            + "ectel_check_rails $block")
    if gap:
        refused(final(tmp_path, body), "copy1 (ectel_buf_1_copy) shows 2 rails, fewer than 3")
    else:
        code, out = final(tmp_path, body)
        assert code == 0, out


def test_box_touching_the_band_is_no_rail(tmp_path):
    # the strap below the VSS rail ends on the band's lower edge at 3560
    body = (copied_master([("VSS", 0, 3560)], [("VSS", 0, 3100, 3730, 3560)])
            + "ectel_check_rails $block")
    refused(final(tmp_path, body), "copy1 (ectel_buf_1_copy) shows 2 rails, fewer than 3")


def test_supply_pin_without_metal1_fails(tmp_path):
    boxes = [("VSS", 2200, 2660), ("VSS", 3730, 2660), ("VSS", 0, 3560), ("VSS", 3890, 3560),
             ("VSS", 2200, 4000)]
    out = refused(final(tmp_path, copied_master(boxes) + "ectel_check_rails $block"),
                  "copy1/VSS has no Metal1 box")
    assert "copy1 (ectel_buf_1_copy) shows 2 rails, fewer than 3" in out


def test_kit_cell_without_a_rail_fails(tmp_path):
    # one kit row of height for every cell leaves a kit cell with a single band
    body = ("foreach row [$block getRows] {\n"
            "  if {[[$row getSite] getName] ne \"ectel_2row\"} { odb::dbRow_destroy $row }\n"
            "}\n"
            "ectel_check_rails $block")
    out = refused(final(tmp_path, body), "(sg13g2_fill_1) shows 1 rails, fewer than 2")
    assert "(ectel_buf_1) shows 2 rails, fewer than 3" in out


def test_rows_in_either_order_give_the_kit_row(tmp_path):
    body = r"""
puts "before [[[lindex [$block getRows] 0] getSite] getName]"
set rows {}
foreach row [$block getRows] {
  lappend rows [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
# odb reuses the freed ids last first, so rows made again in their old order
# come back in reverse
foreach row $rows {
  lassign $row name site x y orient count spacing
  odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL $count $spacing
}
puts "after [[[lindex [$block getRows] 0] getSite] getName]"
ectel_check_rails $block
"""
    code, out = final(tmp_path, body)
    assert code == 0, out
    first = dict(line.split() for line in out.splitlines() if line.startswith(("before ", "after ")))
    assert first["before"] != first["after"]


def test_followpins_of_unequal_heights_fail(tmp_path):
    body = ("set swire [lindex [[$block findNet VDD] getSWires] 0]\n"
            "odb::dbSBox_create $swire [[[ord::get_db] getTech] findLayer Metal1] 2700 90000 131700 90400 FOLLOWPIN\n"
            "ectel_check_rails $block")
    refused(final(tmp_path, body), "followpins of unequal heights 400 440")


def test_block_without_rows_fails(tmp_path):
    body = "foreach row [$block getRows] { odb::dbRow_destroy $row }\nectel_check_rails $block"
    refused(final(tmp_path, body), "no rows in the block")


# drivers of TEL nets

def test_tel_nets_of_the_routed_block(tmp_path):
    code, out = final(tmp_path, "ectel_check_drivers $block")
    assert code == 0, out
    assert "no kit pin on 24 TEL rails or 1 bias nets, no kit output on 1 clock nets" in out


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


def opened(variable, net):
    """The block's net as a Tcl variable, taken out of dont_touch so that a case can change it."""
    return f"set {variable} [$block findNet {net}]\n${variable} setDoNotTouch 0\n"


def test_kit_buffer_on_a_rail_fails(tmp_path):
    body = (kit_buffer("planted")
            + opened("rail", "c0")
            + "set moved [odb::dbNet_create $block planted_net]\n"
            "[[$block findInst chain1] findITerm A] disconnect\n"
            "[[$block findInst chain1] findITerm A] connect $moved\n"
            "[$buffer findITerm A] connect $rail\n"
            "[$buffer findITerm X] connect $moved\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), "planted/A (sg13g2_buf_1) is on TEL rail c0")
    assert "planted/X (sg13g2_buf_1) is on TEL rail planted_net" in out


def test_kit_input_alone_on_a_rail_fails(tmp_path):
    body = (kit_buffer("planted")
            + opened("rail", "c0")
            + "[$buffer findITerm A] connect $rail\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), "planted/A (sg13g2_buf_1) is on TEL rail c0")
    assert "ectel: 1 TEL net faults" in out


def test_output_side_port_buffer_fails(tmp_path):
    # as buffer_ports without dont_touch: Y0 keeps chain3/Y and the buffer's
    # input, and a new net carries the buffer's output to the block pin (DR-33)
    body = (kit_buffer("planted")
            + opened("rail", "Y0")
            + "set port [odb::dbNet_create $block planted_port]\n"
            "[$block findBTerm Y0] disconnect\n"
            "[$block findBTerm Y0] connect $port\n"
            "[$buffer findITerm A] connect $rail\n"
            "[$buffer findITerm X] connect $port\n"
            "ectel_check_drivers $block")
    out = refused(openroad(tmp_path, RESULTS / "3_3_place_gp.odb", body),
                  "planted/A (sg13g2_buf_1) is on TEL rail Y0")
    assert "ectel: 1 TEL net faults" in out


def test_kit_input_on_ck_passes(tmp_path):
    # the clock pins of kit registers may share CK with TEL cells (DR-39)
    body = (kit_buffer("planted")
            + opened("clock", "CK")
            + "[$buffer findITerm A] connect $clock\n"
            "ectel_check_drivers $block")
    code, out = final(tmp_path, body)
    assert code == 0, out


def test_kit_output_on_ck_fails(tmp_path):
    body = (kit_buffer("planted")
            + opened("clock", "CK")
            + "set leaf [odb::dbNet_create $block planted_leaf]\n"
            "[[$block findInst chain0] findITerm CK] disconnect\n"
            "[[$block findInst chain0] findITerm CK] connect $leaf\n"
            "[$buffer findITerm A] connect $clock\n"
            "[$buffer findITerm X] connect $leaf\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), "planted/X (sg13g2_buf_1) drives TEL clock planted_leaf")
    assert "ectel: 1 TEL net faults" in out


# a made-up TEL master in the case's database with the signal pins given as
# (name, direction), and one cell probe of it
def probe_cell(master, pins):
    terms = "".join(f"odb::dbMTerm_create $probe {name} {direction} SIGNAL\n" for name, direction in pins)
    return ("set source [[ord::get_db] findMaster ectel_buf_1]\n"
            f"set probe [odb::dbMaster_create [$source getLib] {master}]\n"
            "$probe setWidth [$source getWidth]\n"
            "$probe setHeight [$source getHeight]\n"
            "$probe setType [$source getType]\n"
            + terms
            + "$probe setFrozen\n"
            "set cell [odb::dbInst_create $block $probe probe]\n")


@pytest.mark.parametrize("bias", ["VTRIM", "VBAL"])
def test_kit_cell_on_a_bias_net_fails(tmp_path, bias):
    body = (probe_cell("ectel_probe_1", [(bias, "INPUT")])
            + kit_buffer("planted")
            + f"set net [odb::dbNet_create $block {bias}]\n"
            f"[$cell findITerm {bias}] connect $net\n"
            "[$buffer findITerm A] connect $net\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), f"{bias} reaches planted/A")
    assert "ectel: 1 TEL net faults" in out


@pytest.mark.parametrize("bias", ["VTRIM", "VBAL"])
def test_bias_pin_on_another_net_fails(tmp_path, bias):
    body = (probe_cell("ectel_probe_1", [(bias, "INPUT")])
            + f"[$cell findITerm {bias}] connect [odb::dbNet_create $block planted_{bias}]\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), f"probe/{bias} is not on net {bias}")
    assert "ectel: 1 TEL net faults" in out


def test_encoder_plaintext_pin_is_not_judged(tmp_path):
    body = (probe_cell("ectel_enc_1", [("D", "INPUT"), ("Y", "OUTPUT")])
            + kit_buffer("planted")
            + "set plain [odb::dbNet_create $block planted_plain]\n"
            "[$cell findITerm D] connect $plain\n"
            "[$buffer findITerm X] connect $plain\n"
            "ectel_check_drivers $block\n"
            "set rail [odb::dbNet_create $block planted_rail]\n"
            "[$cell findITerm Y] connect $rail\n"
            "[$buffer findITerm A] connect $rail\n"
            "ectel_check_drivers $block")
    out = refused(final(tmp_path, body), "planted/A (sg13g2_buf_1) is on TEL rail planted_rail")
    assert "no kit pin on 24 TEL rails" in out
    assert "ectel: 1 TEL net faults" in out


def test_kit_cell_on_vpw_fails(tmp_path):
    body = (kit_buffer("planted")
            + opened("vpw", "VPW")
            + "[$buffer findITerm A] connect $vpw\n"
            "ectel_check_drivers $block")
    refused(final(tmp_path, body), "VPW reaches planted/A")


def test_vpw_pin_on_another_net_fails(tmp_path):
    body = (opened("vpw", "VPW")
            + "set pin [[$block findInst fan0] findITerm VPW]\n"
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
    # every TEL output pin reaches its port through a kit buffer, Q through one not judged
    outputs = re.findall(r"(output\d+)/A \(sg13g2_buf_1\) is on TEL rail", out)
    assert len(set(outputs)) == 12, out
    assert "output9" not in out
    assert re.search(r"input\d+/X \(sg13g2_buf_1\) drives TEL clock", out)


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
