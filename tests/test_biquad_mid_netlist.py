import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import biquad_mid_netlist as netlist  # noqa: E402
from krel import synthesis  # noqa: E402

LIBRARY = """* two-device block
.subckt pair a b vdd vss k=1
.param w_unit={max(k*10u, 0.5u)} l_unit={0.5u*max(k*10u, 0.5u)/(k*10u)}
xm_one a b vss vss sg13_lv_nmos w={w_unit} l={l_unit} ng={max(1, floor(w_unit/2.5u + 0.5))}
+ as={w_unit*0.29u} ad={w_unit*0.29u} ps={2*w_unit + 0.58u} pd={2*w_unit + 0.58u}
xr_one a inner vss rppd w=1u l={1.6u/k}
xw_inner inner vss cparasitic c={k*5f + 1f}
.ends pair
"""

CELL = """* cell
.subckt top in out vdd vss
xbig in out vdd vss pair k={k_big}
xsmall in out vdd vss pair k=0.02
xc_outp out_lead vss cap_cmim w=50u l=50u
.ends top
"""


def flat(tmp_path):
    (tmp_path / "pair.spice").write_text(LIBRARY)
    library = netlist.read_subcircuits(tmp_path / "pair.spice")
    (tmp_path / "top.spice").write_text(CELL)
    cell = netlist.read_subcircuits(tmp_path / "top.spice")["top"]
    devices = []
    for line in cell.body:
        devices += netlist.flatten(line, {"k_big": 0.7}, lambda net: net, "", "", library)
    return {device.name: device for device in devices}


# EXPRESSIONS

@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("{k*5f + 1f}", 6e-15),
                                         ("2meg", 2e6), ("{max(k*16u, 0.5u)}", 16e-6),
                                         ("{floor(7.6u/2.5u + 0.5)}", 3.0), ("1e-3", 1e-3)])
def test_evaluate(text, value):
    assert netlist.evaluate(text, {"k": 1.0}) == pytest.approx(value, rel=1e-12)


def test_unknown_parameter_fails():
    with pytest.raises(netlist.NetlistError, match="not a known parameter"):
        netlist.evaluate("{k_missing*2}", {"k": 1.0})


# FLATTENING

def test_sizes_follow_k(tmp_path):
    devices = flat(tmp_path)
    big, small = devices["xbig_m_one"], devices["xsmall_m_one"]
    # 7 um in three fingers, each on the 10 nm grid
    assert big.parameters["ng"] == 3
    assert big.parameters["w"] == pytest.approx(6.99e-6, abs=1e-12)
    assert small.parameters["w"] == pytest.approx(0.5e-6)
    assert small.parameters["l"] == pytest.approx(1.25e-6)
    assert devices["xsmall_r_one"].parameters["l"] == pytest.approx(80e-6)


def test_inner_nets_are_named_by_instance_and_wire_loads_dropped(tmp_path):
    devices = flat(tmp_path)
    assert devices["xbig_r_one"].nodes == ["in", "xbig_inner", "vss"]
    assert not any(device.model == "cparasitic" for device in devices.values())


def test_capacitor_is_split_into_equal_units(tmp_path):
    devices = flat(tmp_path)
    units = [d for d in devices.values() if d.model == netlist.CAPACITOR]
    assert len(units) == netlist.UNITS_PER_SIDE
    total = sum(synthesis.cmim_capacitance(u.parameters["w"]) for u in units)
    assert total == pytest.approx(synthesis.cmim_capacitance(50e-6), rel=2e-3)
    assert all(u.nodes == ["out_lead", "vss"] for u in units)


def test_wrong_node_count_fails(tmp_path):
    (tmp_path / "pair.spice").write_text(LIBRARY)
    library = netlist.read_subcircuits(tmp_path / "pair.spice")
    with pytest.raises(netlist.NetlistError, match="gives 3 nodes"):
        netlist.flatten(["xbad", "in", "out", "vdd", "pair"], {}, lambda n: n, "", "", library)


def test_unterminated_subcircuit_fails(tmp_path):
    (tmp_path / "broken.spice").write_text(LIBRARY.replace(".ends pair", ""))
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_subcircuits(tmp_path / "broken.spice")


# EXTRACTED WIRING

EXTRACTED = """* extracted
.subckt cell v2p v2n vss
Cw0 v2p vss 100f
Cw1 v2n vss 1e-13
Cw2 v2p_lead vss 20f
Cw3 v2p v2n 10f
Cw4 v2n v2p_lead 5f
Cw5 v2p v2p_lead 50f
Cw6 v2n vdd 30f
X0 v2p g vss vss sg13_lv_nmos w=1u l=1u
.ends cell
"""


def test_wiring_counts_coupling_twice_and_skips_the_own_lead():
    wiring = netlist.node_wiring(EXTRACTED, "v2")
    # p: 100 + 20 to vss, 2 x 10 and 2 x 5 across; n: 100 + 30, 2 x 10 and 2 x 5
    assert wiring["p"] == pytest.approx(150e-15, rel=1e-9)
    assert wiring["n"] == pytest.approx(160e-15, rel=1e-9)


def test_wiring_of_an_absent_node_fails():
    with pytest.raises(netlist.NetlistError, match="no wiring capacitance on x4p"):
        netlist.node_wiring(EXTRACTED, "x4")


def test_wiring_with_a_garbled_value_fails():
    with pytest.raises(netlist.NetlistError, match="Cw0"):
        netlist.node_wiring(EXTRACTED.replace("100f", "lots"), "v2")


def test_wiring_of_a_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.print_wiring(tmp_path / "none.spice")
