import json
import math
from pathlib import Path

import pytest

from shoal import sizing

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def by_name(entries):
    return [pytest.param(entry, id=entry["name"]) for entry in entries]


def close(actual, expected, rel_tol):
    if expected == 0:
        return abs(actual) < 1e-12
    return math.isclose(actual, expected, rel_tol=rel_tol)


EQUATIONS = load("sizing_equations.json")
Q_CASES = load("sizing_q.json")
BAD = load("sizing_bad.json")


@pytest.mark.parametrize("case", by_name(EQUATIONS["tia"]))
def test_equations_against_hand_values(case):
    tia = sizing.Tia(**case["inputs"])
    for name, expected in case["expected"].items():
        assert close(getattr(tia, name), expected, case["rel_tol"]), (name, getattr(tia, name), expected)


def test_normalised_forms_match_the_expanded_forms():
    tia = sizing.Tia(rf=1800, ro=3000, gain=12, cx=1.3e-13, cy=2.2e-14, cm=1.4e-15)
    k = tia.cx * tia.cy + tia.cm * (tia.cx + tia.cy)
    omega0 = math.sqrt((1 + tia.gain) / (tia.ro * tia.rf * k))
    q = math.sqrt((1 + tia.gain) * tia.rf * tia.ro * k) / (
        tia.cx * (tia.ro + tia.rf) + tia.cy * tia.ro + tia.cm * tia.rf * (1 + tia.gain))
    assert math.isclose(tia.omega0, omega0, rel_tol=1e-12)
    assert math.isclose(tia.q, q, rel_tol=1e-12)


@pytest.mark.parametrize("case", by_name(EQUATIONS["response"]))
def test_second_order_response(case):
    assert close(sizing.peaking_db(case["q"]), case["expected"]["peaking_db"], case["rel_tol"])
    assert close(sizing.bandwidth_ratio(case["q"]), case["expected"]["bandwidth_ratio"], case["rel_tol"])


@pytest.mark.parametrize("case", by_name(Q_CASES["size_for_q"]))
def test_size_for_q(case):
    result = sizing.size_for_q(**case["inputs"])
    expected = case["expected"]
    assert result.reachable is expected["reachable"], result.message
    for phrase in case.get("message_has", []):
        assert phrase in result.message, result.message
    if not result.reachable:
        assert result.ro is None and result.cf is None
        return
    assert result.cf_negative is expected["cf_negative"], result.message
    for name, value in expected.items():
        if name in ("reachable", "cf_negative"):
            continue
        if name.startswith("target_"):
            actual = getattr(result.target, name.removeprefix("target_"))
        elif name.startswith("built_"):
            actual = getattr(result.built, name.removeprefix("built_"))
        else:
            actual = getattr(result, name)
        assert close(actual, value, case["rel_tol"]), (name, actual, value)


def test_solution_meets_its_own_targets():
    result = sizing.size_for_q(cx=1.2e-13, cy=4e-14, cgd=1e-15, bandwidth=3e9, gain=12, rf=1800)
    assert result.reachable and not result.cf_negative
    assert math.isclose(result.target.q, sizing.Q_BUTTERWORTH, rel_tol=1e-9)
    assert math.isclose(result.target.bandwidth, 3e9, rel_tol=1e-9)


def test_negative_cf_is_never_built_as_positive():
    case = next(entry for entry in Q_CASES["size_for_q"] if entry["name"] == "negative_cf")
    result = sizing.size_for_q(**case["inputs"])
    assert result.cf < 0
    assert result.built.cm == case["inputs"]["cgd"]
    assert result.built.q < sizing.Q_BUTTERWORTH


@pytest.mark.parametrize("case", by_name(Q_CASES["ro_for_transimpedance"]))
def test_ro_for_transimpedance(case):
    assert close(sizing.ro_for_transimpedance(**case["inputs"]), case["expected"], case["rel_tol"])


@pytest.mark.parametrize("case", by_name(Q_CASES["fingers_for_transimpedance"]))
def test_fingers_for_transimpedance(case):
    corner = sizing.Corner("hand", sizing.Inverter(**case["finger"]), case["rf"])
    fingers = sizing.fingers_for_transimpedance(corner, case["transimpedance"])
    assert close(fingers, case["expected"], case["rel_tol"])
    tia = sizing.tia_at(corner, fingers, sizing.Loads())
    assert math.isclose(abs(tia.transimpedance), case["transimpedance"], rel_tol=1e-9)


def test_fingers_for_bandwidth_meets_the_bandwidth():
    corner = sizing.CORNERS["ss_hot"]
    fingers = sizing.fingers_for_bandwidth(corner, 9e8, sizing.Loads())
    assert math.isclose(sizing.tia_at(corner, fingers, sizing.Loads()).bandwidth, 9e8, rel_tol=1e-6)
    assert sizing.tia_at(corner, 0.9 * fingers, sizing.Loads()).bandwidth < 9e8


@pytest.mark.parametrize("case", by_name(BAD["cases"]))
def test_bad_inputs_raise(case):
    with pytest.raises(sizing.SizingError):
        getattr(sizing, case["call"])(**case["kwargs"])


def test_command_line_states_the_cf_outcome(capsys):
    sizing.main([])
    printed = capsys.readouterr().out
    assert "under-damped" in printed
    assert "Cf for Q = 0.707 at ss_hot" in printed
    assert "no Cf is used" not in printed
    assert "Cf = none" not in printed
    assert "SHORT" not in printed


@pytest.mark.parametrize("case", by_name(Q_CASES["tia_at"]))
def test_tia_at_places_each_capacitance(case):
    corner = sizing.Corner("hand", sizing.Inverter(**case["finger"]), case["rf"], case.get("mim", 1.0))
    tia = sizing.tia_at(corner, case["fingers"], sizing.Loads(output=case.get("output", 0.0)), case["cf"])
    for name, expected in case["expected"].items():
        assert close(getattr(tia, name), expected, case["rel_tol"]), (name, getattr(tia, name), expected)


@pytest.mark.parametrize("case", by_name(Q_CASES["cm_for_q"]))
def test_cm_for_q(case):
    cm = sizing.cm_for_q(**case["inputs"])
    assert close(cm, case["expected"], case["rel_tol"])
    tia = sizing.Tia(cm=cm, **{name: value for name, value in case["inputs"].items() if name != "q"})
    assert math.isclose(tia.q, case["inputs"].get("q", sizing.Q_BUTTERWORTH), rel_tol=1e-9)


@pytest.mark.parametrize("case", by_name(Q_CASES["cy_for_q"]))
def test_cy_for_q(case):
    assert close(sizing.cy_for_q(**case["inputs"]), case["expected"], case["rel_tol"])


@pytest.mark.parametrize("case", by_name(Q_CASES["cf_for_q"]))
def test_cf_for_q_picks_a_positive_cf(case):
    corner = sizing.Corner("hand", sizing.Inverter(**case["finger"]), case["rf"], case["mim"])
    loads = sizing.Loads(output=case["output"])
    cf = sizing.cf_for_q(corner, case["fingers"], loads)
    assert cf > 0
    assert close(cf, case["expected"]["cf"], case["rel_tol"])
    assert close(sizing.tia_at(corner, case["fingers"], loads).q, case["expected"]["q_without_cf"], case["rel_tol"])
    assert math.isclose(sizing.tia_at(corner, case["fingers"], loads, cf).q, sizing.Q_BUTTERWORTH, rel_tol=1e-9)


def test_output_for_cf_inverts_cf_for_q():
    corner = sizing.CORNERS["ss_hot"]
    output = sizing.output_for_cf(corner, 4, sizing.Loads(), 5e-15)
    assert output > 0
    assert math.isclose(sizing.cf_for_q(corner, 4, sizing.Loads(output=output)), 5e-15, rel_tol=1e-6)


@pytest.mark.parametrize("case", by_name(Q_CASES["mim_side"]))
def test_mim_side(case):
    side = sizing.mim_side(case["capacitance"])
    assert close(side, case["expected"], case["rel_tol"])
    assert math.isclose(sizing.mim_capacitance(side), case["capacitance"], rel_tol=1e-12)


def test_cell_cf_is_legal_and_flat_over_corners():
    loads = sizing.Loads(output=30e-15)
    cf = sizing.cf_for_q(sizing.CORNERS["ss_hot"], 4, loads)
    assert sizing.mim_side(cf) > 2 * sizing.MIM_MIN_SIDE
    for corner in sizing.CORNERS.values():
        tia = sizing.tia_at(corner, 4, loads, cf)
        assert tia.peaking_db <= 0.3, corner.name
        assert tia.gain >= 6, corner.name
