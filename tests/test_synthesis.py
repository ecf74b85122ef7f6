import numpy as np
import pytest

from krel import synthesis

# Architecture, prototype and gm tables, typed in from the design notes.
ELEMENTS = {"c1": 1.7379, "c2": 0.4911, "l2": 0.8068, "c3": 2.5145,
            "c4": 0.1786, "l4": 0.9825, "c5": 1.9844}
ROWS = {
    "v1": [0.603, -0.464, -0.928, 0, -0.111, -0.004],
    "x2": [0, 0.524, 0, -0.568, 0, 0],
    "v2": [0.086, -0.066, 0.555, 0, -0.465, -0.016],
    "x4": [0, 0, 0, 0.657, 0, -0.393],
    "v3": [0.012, -0.009, 0.077, 0, 1.133, -0.465],
}


@pytest.fixture(scope="module")
def elements():
    return synthesis.ladder_elements()


@pytest.fixture(scope="module")
def table(elements):
    return synthesis.gm_table(elements)[0]


@pytest.fixture(scope="module")
def built(table):
    return synthesis.kept_entries(table)


# LADDER

@pytest.mark.parametrize("name", list(ELEMENTS))
def test_element_values(elements, name):
    assert elements[name] == pytest.approx(ELEMENTS[name], abs=1e-3)


def test_ladder_matches_the_prototype(elements):
    assert synthesis.check_ladder(elements) < 1e-6


def test_ladder_zeros(elements):
    a, b = synthesis.ladder_state_space(elements)
    zeros, _, _ = synthesis.transfer_function(a, b, 2)
    upper = sorted(abs(zero) for zero in zeros if zero.imag > 0)
    assert upper == pytest.approx([1.589, 2.387], abs=1e-3)
    assert np.max(np.abs(zeros.real)) < 1e-6


# GM TABLE

@pytest.mark.parametrize("into", list(ROWS))
def test_gm_rows(table, into):
    values = [table[(into, source)] for source in synthesis.SOURCES]
    assert values == pytest.approx(ROWS[into], abs=2e-3)


def test_every_coupling_is_built(built):
    assert ("v1", "v3") in built and ("v3", "v1") in built
    assert built[("v1", "v3")] == pytest.approx(-0.0039, abs=2e-4)
    assert built[("v3", "v1")] == pytest.approx(-0.0092, abs=2e-4)
    assert len(built) == 19


def test_built_table_dc_gain_is_0_db(built):
    figures = synthesis.ideal_response(built)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


# IDEAL RESPONSE

def test_full_table_response(table):
    figures = synthesis.ideal_response(table)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["minus_3db_ratio"] == pytest.approx(1.0249, abs=2e-4)
    assert figures["edge_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ripple_db"] == pytest.approx(1.0, abs=0.002)
    assert figures["stopband_db"] == pytest.approx(55.0, abs=0.1)
    assert figures["zeros"] == pytest.approx([1.589, 2.387], abs=1e-3)
    assert figures["highest_pole_q"] == pytest.approx(7.38, abs=0.01)


def test_built_table_response(built):
    # With every coupling built the zeros stay on the j axis, so the table as built keeps
    # the prototype's 55 dB, where dropping the two smallest gave 53.6 dB.
    figures = synthesis.ideal_response(built)
    assert figures["edge_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ripple_db"] == pytest.approx(1.0, abs=0.002)
    assert figures["stopband_40_200_db"] == pytest.approx(55.0, abs=0.2)
    assert figures["zeros"] == pytest.approx([1.589, 2.387], abs=2e-3)
    assert max(abs(part) for part in figures["zero_real_parts"]) < 1e-3
    assert figures["stable"]


# CELL WIRING AND SIZES

def test_pin_pairs():
    assert synthesis.differential(["v1p", "v1n"], "x") == ("v1", 1)
    assert synthesis.differential(["x2n", "x2p"], "x") == ("x2", -1)
    assert synthesis.differential(["inp", "inn"], "x") == ("vin", 1)
    with pytest.raises(synthesis.SynthesisError):
        synthesis.differential(["v1p", "v2n"], "x")


def test_cells_agree_with_the_table(built):
    magnitudes = {f"k_{a}_{b}": abs(v) for (a, b), v in built.items()}
    otas, negres, wires, _ = synthesis.read_cells(magnitudes)
    synthesis.check_signs(built, otas)
    assert wires["v1"] == {"p": pytest.approx(40e-15), "n": pytest.approx(40e-15)}
    assert {n["node"] for n in negres} == {"x2", "v2", "x4"}


@pytest.mark.parametrize("key", [("v1", "x2"), ("x4", "v2")])
def test_crossed_sign_fails(built, key):
    magnitudes = {f"k_{a}_{b}": abs(v) for (a, b), v in built.items()}
    otas, _, _, _ = synthesis.read_cells(magnitudes)
    flipped = dict(built)
    flipped[key] = -flipped[key]
    with pytest.raises(synthesis.SynthesisError, match="wired"):
        synthesis.check_signs(flipped, otas)


def test_missing_ota_fails(built):
    magnitudes = {f"k_{a}_{b}": abs(v) for (a, b), v in built.items()}
    otas, _, _, _ = synthesis.read_cells(magnitudes)
    with pytest.raises(synthesis.SynthesisError, match="no OTA"):
        synthesis.check_signs(built, [o for o in otas if o["into"] != "x4"])


def test_cmim_side():
    side = synthesis.cmim_side(4e-12)
    assert side == pytest.approx(51.59e-6, abs=0.01e-6)
    assert synthesis.cmim_capacitance(side) == pytest.approx(4e-12, rel=1e-3)
    with pytest.raises(synthesis.SynthesisError):
        synthesis.cmim_side(-1e-15)


def test_node_instances_sort_inputs_and_outputs():
    otas = [{"into": "v1", "from": "x2", "k": 0.5}, {"into": "x2", "from": "v1", "k": 0.25},
            {"into": "v1", "from": "v1", "k": 0.1}]
    negres = [{"node": "x2", "k": 0.25}]
    wires = {"v1": {"p": 40e-15, "n": 40e-15}}
    nodes = synthesis.node_instances(otas, negres, wires)
    kinds = sorted(instance["kind"] for instance in nodes["v1"])
    assert kinds == ["ota_both", "ota_input", "ota_output", "wire"]
    assert {"kind": "negres", "k": 0.25} in nodes["x2"]
    assert {"kind": "buffer"} in nodes["v3"]
    assert nodes["replica"] == [{"kind": "replica"}]
    with pytest.raises(synthesis.SynthesisError, match="unequal"):
        synthesis.node_instances(otas, negres, {"v1": {"p": 40e-15, "n": 30e-15}})


def test_fixture_lines_drive_the_node_alone():
    lines = synthesis.fixture_lines("v2", [{"kind": "ota_output", "k": 0.5},
                                           {"kind": "ota_input", "k": 0.25}])
    assert "vv2_p v2_p 0 dc 0.8 ac 0.5" in lines
    assert "vv2_n v2_n 0 dc 0.8 ac -0.5" in lines
    assert any(line.startswith("xv2_0 hold hold v2_p v2_n ") for line in lines)
    assert any(line.startswith("xv2_1 v2_p v2_n hold hold ") for line in lines)
    with pytest.raises(synthesis.SynthesisError, match="unknown"):
        synthesis.fixture_lines("v2", [{"kind": "inductor"}])


def test_sizes_text(built):
    sides = {node: 50e-6 for node in synthesis.STATES + ["replica"]}
    wires = {"v1": {"p": 40e-15, "n": 40e-15}}
    text = synthesis.sizes_text(built, sides, 2711.07e-15, 24.437e-3, 529e-15, (10e-6, 1.6e-6), wires)
    lines = text.splitlines()
    assert ".param node_swing=24.437e-3" in lines
    assert ".param g_termination_v3=175.120e-6" in lines
    assert ".param c_v3_others=529.00e-15" in lines
    assert ".param l_lead=1.6e-6" in lines
    assert ".param c_wire_v1=40e-15" in lines
    assert ".param c_wire_x2=0e-15" in lines
    assert ".param c_cap_replica=2711.07e-15" in lines
    assert "generated by krel/synthesis.py" in lines[0].lower()
    assert "not edit" in lines[0]
    assert ".param f_edge=20e6" in lines
    assert ".param c_node=3e-12" in lines
    assert ".param gu_us=188.496" in lines
    assert ".param w_cap_replica=50.000e-6" in lines
    assert ".param k_v1_x2=0.92758" in lines
    assert all("-" not in line.split("=")[1] for line in lines if line.startswith(".param k_"))


# SIGNAL PEAKS AND NODE SWING

def test_peak_of_one_tone():
    assert synthesis.signal_peak([0.5 + 0j], [0.1], [2e6]) == pytest.approx(0.05, rel=1e-6)


def test_peak_of_two_tones_in_phase():
    # sin x + sin 3x = 2 sin 2x cos x, whose peak is 8 / (3 sqrt 3)
    peak = synthesis.signal_peak([1 + 0j, 1 + 0j], [1.0, 1.0], [1e6, 3e6], points=512)
    assert peak == pytest.approx(8 / (3 * np.sqrt(3)), rel=1e-5)


def test_peak_follows_the_phase_of_the_response():
    # sin x - sin 3x reaches 2 at x = pi / 2
    peak = synthesis.signal_peak([1 + 0j, -1 + 0j], [1.0, 1.0], [1e6, 3e6], points=512)
    assert peak == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("frequencies, amplitudes", [
    ([2e6, 5e6], [1.0, 1.0]),       # 5 MHz is not a multiple of 2 MHz
    ([-2e6], [1.0]),
    ([], []),
    ([2e6], [-1.0]),
])
def test_garbled_signal_fails(frequencies, amplitudes):
    with pytest.raises(synthesis.SynthesisError):
        synthesis.signal_peak([1 + 0j] * len(frequencies), amplitudes, frequencies)


def lossy_integrator(gain):
    """V1 alone, a lossy integrator of unit DC gain whose corner lies at gain times the edge."""
    return {("v1", "vin"): gain, ("v1", "v1"): -gain}


def test_swing_is_half_the_differential_peak():
    # At its corner the integrator passes 1 / sqrt 2 of 100 mV, and a side carries half
    swing, node = synthesis.node_swing(lossy_integrator(1.0), [{synthesis.F_EDGE: 0.1}])
    assert node == "v1"
    assert swing == pytest.approx(0.1 / np.sqrt(2) / 2, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_swing_takes_the_larger_signal(order):
    signals = [{synthesis.F_EDGE / 10: 0.05}, {synthesis.F_EDGE: 0.2}][::order]
    swing, _ = synthesis.node_swing(lossy_integrator(1.0), signals)
    assert swing == pytest.approx(0.2 / np.sqrt(2) / 2, rel=1e-6)


def test_swing_of_main_signals_on_the_built_table(built):
    swing, node = synthesis.node_swing(built)
    a, b = synthesis.table_state_space(built)
    gain = abs(synthesis.state_response(a, b, np.array([0.1]))[0, synthesis.STATES.index("v3")])
    # The tone dominates, on V3, within the ripple of 0 dB at 2 MHz
    assert node == "v3"
    assert swing == pytest.approx(0.025 * gain, rel=1e-6)
    assert 0.9 < gain < 1.0


def test_termination_of_v3(built):
    # 0.4645 gu per volt of differential voltage is 175 uS per side at 3 pF and 20 MHz
    assert synthesis.termination(built) == pytest.approx(175.1e-6, rel=1e-3)


# LEADS

def test_leads_of_the_cells():
    assert synthesis.read_leads() == pytest.approx((10e-6, 1.6e-6))


@pytest.mark.parametrize("lengths, fails", [(("1.6u", "1.6u"), False), (("1.6u", "1.3u"), True),
                                            (("1.3u", "1.6u"), True)])
def test_unequal_leads_fail(tmp_path, monkeypatch, lengths, fails):
    text = "\n".join(f"xr_v{index}p v{index}p v{index}p_lead vss rppd w=10u l={length}"
                     for index, length in zip((1, 2), lengths))
    (tmp_path / "cell.spice").write_text(text + "\n")
    monkeypatch.setattr(synthesis, "CIRCUIT", tmp_path)
    monkeypatch.setattr(synthesis, "CELLS", ["cell.spice"])
    if fails:
        with pytest.raises(synthesis.SynthesisError, match="differ"):
            synthesis.read_leads()
    else:
        assert synthesis.read_leads() == pytest.approx((10e-6, 1.6e-6))


def test_cells_without_leads_fail(tmp_path, monkeypatch):
    (tmp_path / "cell.spice").write_text("xc_v1p v1p_lead vss cap_cmim w=40u l=40u\n")
    monkeypatch.setattr(synthesis, "CIRCUIT", tmp_path)
    monkeypatch.setattr(synthesis, "CELLS", ["cell.spice"])
    with pytest.raises(synthesis.SynthesisError, match="no lead"):
        synthesis.read_leads()
