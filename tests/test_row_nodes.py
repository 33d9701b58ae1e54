"""Node table of the drawn row: netlist reading"""

import pytest

from violetmatchline.measure import MeasureError
from violetmatchline.row_nodes import capacitor_value, subckt_lines, wire_capacitance

NETLIST = """* two cells
.subckt other a b
Cw0 a b 9e-15
.ends other
.subckt tcam_row ml se_l
+ xsa_sns vss
X0 ml g vss vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 ml vss 2e-15
Cw1 xsa_sns se_l 0.3f
Cw2 ml
+ xsa_sns 1.0fF
* a comment
Cw3 xsa_sns vss 5e-16
.ends tcam_row
"""


def test_values_in_every_spice_form():
    assert capacitor_value("1.88e-15") == pytest.approx(1.88e-15)
    assert capacitor_value("60f") == pytest.approx(60e-15)
    assert capacitor_value("0.105p") == pytest.approx(105e-15)
    assert capacitor_value("1.5fF") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("token", ["", "abc", "1.5x", "1.5e"])
def test_garbled_value_fails(token):
    with pytest.raises(MeasureError):
        capacitor_value(token)


def test_reads_only_the_named_subcircuit_with_its_continuations():
    lines = subckt_lines(NETLIST, "tcam_row")
    assert lines[0].startswith("X0")
    assert "Cw2 ml xsa_sns 1.0fF" in lines
    assert not any(line.startswith("*") for line in lines)


def test_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(MeasureError):
        subckt_lines(NETLIST, "mlsa")
    with pytest.raises(MeasureError):
        subckt_lines(NETLIST.replace(".ends tcam_row", ""), "tcam_row")


def test_wire_sums_each_node_and_its_coupling():
    totals, coupling = wire_capacitance(subckt_lines(NETLIST, "tcam_row"), ["ml", "xsa_sns", "se_l"])
    assert totals["ml"] == pytest.approx(3e-15)
    assert totals["xsa_sns"] == pytest.approx(1.8e-15)
    assert totals["se_l"] == pytest.approx(0.3e-15)
    assert coupling["xsa_sns"]["se_l"] == pytest.approx(0.3e-15)
    assert coupling["xsa_sns"]["ml"] == pytest.approx(1.0e-15)
    assert coupling["ml"]["vss"] == pytest.approx(2e-15)


def test_netlist_without_capacitors_fails():
    with pytest.raises(MeasureError):
        wire_capacitance(["X0 a b c d sg13_lv_nmos"], ["a"])


def test_short_capacitor_line_fails():
    with pytest.raises(MeasureError):
        wire_capacitance(["Cw0 a b"], ["a"])


def test_extraction_without_the_named_inner_nodes_fails(tmp_path):
    from violetmatchline.row_nodes import Names

    netlist = tmp_path / "row.spice"
    netlist.write_text(NETLIST.replace("xsa_sns", "net_1_2"))
    with pytest.raises(MeasureError):
        Names(netlist)


EXTRACTED = """* drawn row
.subckt tcam_row ml se_l seb_l rst_l vss
X0 xsa_sns vref ml vss sg13_lv_nmos w=0.15u l=0.25u
X1 xsa_fb xsa_sns vss vss sg13_lv_nmos w=0.3u l=0.25u
X2 xsa_ld vbias vddml vddml sg13_lv_pmos w=0.52u l=0.5u
X3 xsa_fd xsa_fb xsa_fs vddml sg13_lv_pmos w=0.3u l=0.13u
X4 xsa_xlat_s xsa_xlat_sb vss vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 xsa_sns xsa_fb 0.3f
Cw1 xsa_sns vss 0.2f
Cw2 xsa_fb seb_l 0.1f
Cw3 ml xsa_sns 0.05f
Cw4 ml vss 9f
Cw5 se_l vddml 0.4f
.ends tcam_row
"""


def test_names_split_each_node_into_ground_and_pairs(tmp_path):
    from violetmatchline.row_nodes import Names

    netlist = tmp_path / "row.spice"
    netlist.write_text(EXTRACTED)
    names = Names(netlist)
    assert names.view.name == "extracted"
    assert names.wire["sns"] == pytest.approx(0.55e-15)
    assert names.coupling["sns"]["fb"] == pytest.approx(0.3e-15)
    assert names.coupling["fb"]["sns"] == pytest.approx(0.3e-15)
    assert names.ground["sns"] == pytest.approx(0.2e-15)
    assert names.ground["fb"] == pytest.approx(0.0, abs=1e-21)
    assert names.ground["ml"] == pytest.approx(9e-15)
    assert names.ground["se_l"] == pytest.approx(0.4e-15)
    assert names.ground["rst_l"] == 0.0
    assert names.ground["xlat.s"] == 0.0


def test_names_fail_on_a_missing_inner_node(tmp_path):
    from violetmatchline.row_nodes import Names

    netlist = tmp_path / "row.spice"
    netlist.write_text(EXTRACTED.replace("xsa_xlat_sb", "net_5_6"))
    with pytest.raises(MeasureError, match="xsa_xlat_sb"):
        Names(netlist)
