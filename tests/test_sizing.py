import math

import numpy as np
import pytest

from katydid import sizing

# synthetic junction: I = IS exp(V / SLOPE), exact under interpolation in log current
IS = 1e-12
SLOPE = 0.0343
VOLTS = np.round(np.arange(0.1, 0.9001, 0.005), 6)
CURVE = (VOLTS, IS * np.exp(VOLTS / SLOPE))
OHM_PER_UM = 2000.0
V_TP = 0.35


def exact_v_t(n, r_det, v_tp=V_TP):
    return n * SLOPE * math.log(v_tp / r_det / IS) + v_tp


def predictions(curve=CURVE):
    def v_t_fast(n, length):
        return sizing.threshold_law(n, curve, OHM_PER_UM * length, V_TP)

    def string_current(n, length):
        gate = sizing.gate_node(n, curve, OHM_PER_UM * length, sizing.LEAK_VDD)
        return (sizing.LEAK_VDD - gate) / (OHM_PER_UM * length)
    return v_t_fast, string_current


# threshold law

def test_threshold_law_of_exponential_junction():
    for n, r_det in ((2, 1e6), (3, 3e6), (4, 10e6)):
        assert sizing.threshold_law(n, CURVE, r_det, V_TP) == pytest.approx(exact_v_t(n, r_det), abs=1e-6)


def test_threshold_law_sees_a_factor_of_two():
    doubled = (VOLTS, 2 * CURVE[1])
    v_t = sizing.threshold_law(3, doubled, 3e6, V_TP)
    # twice the current at every voltage lowers each junction by SLOPE ln 2
    assert v_t == pytest.approx(exact_v_t(3, 3e6) - 3 * SLOPE * math.log(2), abs=1e-6)
    assert exact_v_t(3, 3e6) - v_t > 0.05


def test_gate_node_balances_resistor_and_string():
    gate = sizing.gate_node(3, CURVE, 2e6, 1.32)
    assert (1.32 - gate) / 2e6 == pytest.approx(IS * math.exp(gate / 3 / SLOPE), rel=1e-6)


def test_gate_node_counts_the_extra_load():
    bare = sizing.gate_node(3, CURVE, 2e6, 1.32)
    loaded = sizing.gate_node(3, CURVE, 2e6, 1.32, lambda volts: 20e-9)
    assert loaded < bare
    assert (1.32 - loaded) / 2e6 == pytest.approx(IS * math.exp(loaded / 3 / SLOPE) + 20e-9, rel=1e-6)


# the choice of n and R_det

def test_pick_string_of_exponential_junction():
    # the shortest length within the string's share, from the exact junction
    lengths = {n: math.ceil((sizing.LEAK_VDD - n * SLOPE * math.log(sizing.STRING_SHARE / IS))
                            / sizing.STRING_SHARE / OHM_PER_UM) for n in (2, 3)}
    assert exact_v_t(2, OHM_PER_UM * lengths[2]) < sizing.V_T_MIN < exact_v_t(3, OHM_PER_UM * lengths[3])
    assert sizing.pick_string(*predictions()) == (3, lengths[3])


def test_pick_string_with_no_answer_fails():
    def too_low(n, length):
        return sizing.V_T_MIN - 0.1
    with pytest.raises(sizing.SizingError):
        sizing.pick_string(too_low, predictions()[1])


# broken tables

@pytest.mark.parametrize("curve", [
    (np.array([]), np.array([])),
    (VOLTS[:2], CURVE[1][:2]),
    (VOLTS, CURVE[1][:-1]),
    (VOLTS, np.where(VOLTS > 0.5, np.nan, CURVE[1])),
    (VOLTS[::-1], CURVE[1]),
    (VOLTS, -CURVE[1]),
    (VOLTS, np.array(["x"] * len(VOLTS))),
])
def test_broken_junction_table_fails(curve):
    with pytest.raises(sizing.SizingError):
        sizing.threshold_law(3, curve, 3e6, V_TP)


def test_current_outside_the_table_fails():
    with pytest.raises(sizing.SizingError):
        sizing.vbe_at(CURVE, 10.0)


def test_string_leaving_the_table_fails():
    with pytest.raises(sizing.SizingError):
        sizing.gate_node(14, CURVE, 1e6, 1.32)


# netlist parsing

@pytest.mark.parametrize("text, value", [("940u", 940e-6), ("0.34p", 0.34e-12), ("2.8meg", 2.8e6), ("1e-6", 1e-6)])
def test_spice_number(text, value):
    assert sizing.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(sizing.SizingError):
        sizing.spice_number("0.5uu")


def test_series_junctions_follow_the_wiring():
    string = [("GATE", "S1"), ("S1", "S2"), ("S2", "VSS")]
    assert sizing.series_junctions(string) == 3
    # the third junction wired to S1 bypasses the second
    assert sizing.series_junctions([("GATE", "S1"), ("S1", "S2"), ("S1", "VSS")]) == 2
    with pytest.raises(sizing.SizingError):
        sizing.series_junctions([("GATE", "S1"), ("S2", "VSS")])
