import pathlib
import re

import numpy as np
import pytest

from krel import model_parameters as model
from krel import synthesis

ROOT = pathlib.Path(__file__).resolve().parent.parent
VERILOG_A = (ROOT / "model" / "krel_filter.va").read_text()


# CODE LAW

def test_code_law_recovers_its_parameters():
    codes = np.arange(64)
    gm = 150e-6 * (1 + codes / 20.0) ** 0.45
    gm_zero, code_offset, alpha, worst = model.fit_code_law(codes, gm)
    assert gm_zero == pytest.approx(150e-6, rel=1e-4)
    assert code_offset == pytest.approx(20.0, rel=1e-3)
    assert alpha == pytest.approx(0.45, rel=1e-3)
    assert worst < 0.01


def test_code_law_reports_a_bent_sweep():
    codes = np.arange(64)
    gm = 150e-6 * (1 + codes / 20.0) ** 0.45
    gm[40:] *= 1.02
    assert model.fit_code_law(codes, gm)[3] > 0.5


@pytest.mark.parametrize("gm", [np.full(64, -1e-4), np.array([1e-4, 2e-4]),
                                np.r_[np.full(63, 1e-4), np.nan]])
def test_code_law_rejects_a_bad_sweep(gm):
    with pytest.raises(model.CharacterisationError):
        model.fit_code_law(np.arange(len(gm)), gm)


# LIMITING

def test_limit_recovers_a_tanh():
    voltage = np.arange(-0.4, 0.4001, 0.005)
    for level in (0.2, 0.4):
        current = 100e-6 * level * np.tanh(voltage / level)
        assert model.fit_limit(voltage, current) == pytest.approx(level, rel=1e-3)


def test_limit_rejects_a_falling_current():
    voltage = np.arange(-0.4, 0.4001, 0.005)
    with pytest.raises(model.CharacterisationError):
        model.fit_limit(voltage, -100e-6 * 0.3 * np.tanh(voltage / 0.3))


def test_limit_rejects_a_short_sweep():
    voltage = np.arange(-0.1, 0.1001, 0.005)
    with pytest.raises(model.CharacterisationError):
        model.fit_limit(voltage, 1e-4 * voltage)


# DELAY

def test_delay_of_a_lag():
    lag = -2 * np.pi * 20e6 * 160e-12
    assert model.excess_delay(lag, 20e6) == pytest.approx(160e-12)


@pytest.mark.parametrize("phase", [np.pi, -2.0])
def test_delay_rejects_an_inverted_current(phase):
    with pytest.raises(model.CharacterisationError):
        model.excess_delay(phase, 20e6)


# NODES

def node_admittance(conductance, capacitance, cmim, lead, self_gm, delay):
    omega = 2 * np.pi * model.EDGE_FREQUENCY
    return (conductance + 1j * omega * capacitance + 1 / (lead + 1 / (1j * omega * cmim))
            + 2 * self_gm / (1 + 1j * omega * delay))


def test_node_values_take_out_the_lead_and_the_self_coupling():
    admittance = node_admittance(2e-6, 100e-15, 2.9e-12, 48.0, 90e-6, 160e-12)
    conductance, capacitance = model.node_values(admittance, 2.9e-12, 48.0, 90e-6, 160e-12)
    assert conductance == pytest.approx(2e-6, rel=1e-6)
    assert capacitance == pytest.approx(100e-15, rel=1e-6)


def test_node_values_keep_a_negative_loss():
    admittance = node_admittance(-1e-6, 50e-15, 2.9e-12, 48.0, 0.0, 0.0)
    conductance, _ = model.node_values(admittance, 2.9e-12, 48.0)
    assert conductance == pytest.approx(-1e-6, rel=1e-6)


def test_node_values_reject_a_node_smaller_than_its_cmim():
    admittance = node_admittance(1e-6, 0.0, 2.0e-12, 48.0, 0.0, 0.0)
    with pytest.raises(model.CharacterisationError):
        model.node_values(admittance, 2.9e-12, 48.0)


# REPLICA RELATION

def law(gain):
    return {"gm_zero": 145e-6, "code_offset": 22.6, "alpha": 0.43,
            "capacitance_replica": 12e-12, "divider_ratio": 0.1845, "replica_gain": gain}


def test_lock_code_is_the_highest_slow_code():
    parameters = law(1.08)
    code = model.lock_code(parameters)
    assert model.replica_swing(parameters, code, 1.08) < 1
    assert model.replica_swing(parameters, code + 1, 1.08) >= 1


def test_lock_code_moves_down_with_a_stronger_replica():
    assert model.lock_code(law(1.2)) < model.lock_code(law(1.08)) < model.lock_code(law(0.95))


def test_lock_code_at_the_ends():
    assert model.lock_code(law(100.0)) == 0
    assert model.lock_code(law(0.01)) == 63


def test_divider_ratio_is_the_replica_default():
    assert model.divider_ratio() == pytest.approx(0.1845)


# LOG READING

def test_printed_value():
    assert model.printed("gm_v1_v1 = 8.9e-05\n", "gm_v1_v1") == pytest.approx(8.9e-5)


@pytest.mark.parametrize("log", ["", "gm_v1_v1 = nan\n", "gm_v1_v10 = 1e-4\n"])
def test_printed_missing_or_garbled(log):
    with pytest.raises(model.CharacterisationError):
        model.printed(log, "gm_v1_v1")


# VERILOG-A AGAINST THE TABLE

def model_signs(text):
    """Sign of each coupling as the model injects it into its node."""
    found = re.findall(r"I\((\w+)\) <\+ (-?)2 \* drive\(k_(\w+?)_(\w+) \* scale_\3_\4", text)
    signs = {}
    for node, minus, into, source in found:
        if node != into:
            raise ValueError(f"k_{into}_{source} drives node {node}")
        # A contribution leaving the node is a negative entry of the table
        signs[(into, source)] = 1 if minus else -1
    return signs


def test_model_signs_follow_the_table():
    signs = model_signs(VERILOG_A)
    assert set(signs) == set(synthesis.TABLE)
    for key, value in synthesis.TABLE.items():
        assert signs[key] == np.sign(value), key


def test_a_flipped_sign_is_seen():
    flipped = VERILOG_A.replace("I(x2) <+ -2 * drive(k_x2_v1", "I(x2) <+ 2 * drive(k_x2_v1")
    assert model_signs(flipped)[("x2", "v1")] == -1


def test_model_card_names_only_model_parameters():
    declared = set(re.findall(r"parameter real (\w+)", VERILOG_A))
    parameters = law(1.08)
    parameters.update({"law_error_pct": 0.1, "limit": 0.3, "delay": 160e-12,
                       "lead_resistance": 48.0})
    for node in synthesis.STATES:
        parameters.update({f"conductance_{node}": 1e-6, f"capacitance_{node}": 50e-15,
                           f"cmim_{node}": 2.9e-12})
    otas, _, _ = synthesis.built_cells()
    for ota in otas:
        parameters[f"scale_{ota['into']}_{ota['from']}"] = 1.0
    card = model.model_card(parameters, 18)
    written = set(re.findall(r"^\+ (\w+)=", card, re.MULTILINE))
    assert written <= declared
    assert declared - written == {"common_mode"}


# COUPLING SIGNS
# The model writes each coupling's sign in its equations, and the card gives only |k|.
# A current into the node is written as a negative contribution.
MODEL_COUPLING = re.compile(r"I\((\w+)\) <\+ (-?)2 \* drive\(k_(\w+?)_(\w+) \*")


def model_signs(text):
    signs = {}
    for into, negative, written_into, source in MODEL_COUPLING.findall(text):
        assert into == written_into
        signs[(into, source)] = 1 if negative else -1
    return signs


def test_model_signs_follow_the_cells():
    otas, _, _ = synthesis.built_cells()
    wired = {(ota["into"], ota["from"]): ota["sign"] for ota in otas}
    assert model_signs(VERILOG_A) == wired


def test_a_flipped_model_sign_is_caught():
    flipped = VERILOG_A.replace("I(x4) <+ -2 * drive(k_x4_v2", "I(x4) <+ 2 * drive(k_x4_v2")
    assert flipped != VERILOG_A
    otas, _, _ = synthesis.built_cells()
    wired = {(ota["into"], ota["from"]): ota["sign"] for ota in otas}
    signs = model_signs(flipped)
    assert [key for key in wired if signs[key] != wired[key]] == [("x4", "v2")]
