"""Tests of the model bench's log reading, parameter extraction and error arithmetic."""

import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError, Condition  # noqa: E402

CORNER = Condition("corner", 1.2, 27.0)
UNIT = 0.22e-9
BASE = 42e-9


def test_far_ends_of_each_corner():
    assert model_bench.conditions(1.2, 27) == [
        Condition("corner", 1.2, 27), Condition("supply_end", 1.08, 27),
        Condition("temp_end", 1.2, 70), Condition("supply_near", 1.32, 27),
        Condition("temp_near", 1.2, 0)]
    assert model_bench.conditions(1.08, 0)[1:] == [
        Condition("supply_end", 1.32, 0), Condition("temp_end", 1.08, 70)]
    assert model_bench.conditions(1.32, 70)[1:] == [
        Condition("supply_end", 1.08, 70), Condition("temp_end", 1.32, 0)]


def test_unmeasured_point_lies_off_both_axes():
    assert model_bench.unmeasured_point(model_bench.conditions(1.2, 27)) == \
        Condition("unmeasured", 1.32, 0)
    assert model_bench.unmeasured_point(model_bench.conditions(1.08, 0)) is None
    assert model_bench.unmeasured_point(model_bench.conditions(1.32, 70)) is None


# log lines

def test_points_are_read_in_order():
    text = "noise\nbias_point 64 4.2e-08 7.9e-08 2.5e-08 1.2 27\nbias_point 63 4.1e-08 7.9e-08 2.5e-08 1.2 27\n"
    rows = model_bench.parse_points(text, "bias_point", model_bench.BIAS_FIELDS)
    assert [row["code"] for row in rows] == [64, 63]
    assert rows[1]["i_ramp"] == pytest.approx(4.1e-8)


@pytest.mark.parametrize("line", [
    "bias_point 64 4.2e-08 7.9e-08 2.5e-08 1.2",
    "bias_point 64 4.2e-08 7.9e-08 2.5e-08 1.2 27 5",
    "bias_point 64 nan 7.9e-08 2.5e-08 1.2 27",
    "bias_point 64.5 4.2e-08 7.9e-08 2.5e-08 1.2 27",
    "bias_point 64 4.2e-08 seven 2.5e-08 1.2 27",
    "  bias_point_64 4.2e-08",
])
def test_garbled_point_fails(line):
    with pytest.raises(BenchError):
        model_bench.parse_points(line, "bias_point", model_bench.BIAS_FIELDS)


# bias and DAC

def dac_rows(condition=CORNER, pull_gain=1.02):
    """Operating points of a DAC with binary units, pull units pull_gain larger."""
    rows = []
    for code in model_bench.source_codes():
        if code >= 64:
            current = BASE + pull_gain * UNIT * (code - 64)
        else:
            current = BASE - UNIT * (64 - code)
        rows.append({"code": code, "i_ramp": current, "i_thr": 79e-9, "i_comp": 25e-9,
                     "vdd": condition.vdd, "temp": condition.temp})
    return rows


def test_sources_follow_the_unit_weights():
    sources = model_bench.bias_sources(dac_rows(), CORNER, BASE)
    assert sources["i_base"] == pytest.approx(BASE)
    assert sources["i_push_extra"] == pytest.approx(UNIT)
    for bit in range(6):
        assert sources[f"i_push{bit}"] == pytest.approx(UNIT * 2 ** bit)
        assert sources[f"i_pull{bit}"] == pytest.approx(1.02 * UNIT * 2 ** bit)
    assert model_bench.ramp_current(sources, 0) == pytest.approx(BASE - 64 * UNIT)
    assert model_bench.ramp_current(sources, 63) == pytest.approx(BASE - UNIT)
    assert model_bench.ramp_current(sources, 127) == pytest.approx(BASE + 63 * 1.02 * UNIT)
    assert sources["core_ramp"][32] == pytest.approx(BASE - 32 * UNIT)


def curved_rows(pull_curve, push_curve):
    """Operating points of a DAC whose two sides bend as sum - curve * sum^2."""
    rows = []
    for code in model_bench.source_codes():
        if code >= 64:
            total = UNIT * (code - 64)
            current = BASE + total - pull_curve * total * total
        else:
            total = UNIT * (64 - code)
            current = BASE - total + push_curve * total * total
        rows.append({"code": code, "i_ramp": current, "i_thr": 79e-9, "i_comp": 25e-9,
                     "vdd": 1.2, "temp": 27.0})
    return rows


@pytest.mark.parametrize("curves", [(1.2e6, 8e4), (-5e5, 3e5)])
def test_curvatures_are_recovered(curves):
    sources = model_bench.bias_sources(curved_rows(*curves), CORNER, BASE)
    assert sources["i_pull_curve"] == pytest.approx(curves[0], rel=1e-6)
    assert sources["i_push_curve"] == pytest.approx(curves[1], rel=1e-6)
    assert sources["i_push_extra"] == pytest.approx(UNIT, rel=1e-9)
    for bit in range(6):
        assert sources[f"i_pull{bit}"] == pytest.approx(UNIT * 2 ** bit, rel=1e-9)
        assert sources[f"i_push{bit}"] == pytest.approx(UNIT * 2 ** bit, rel=1e-9)
    for row in curved_rows(*curves):
        assert model_bench.ramp_current(sources, row["code"]) == pytest.approx(row["i_ramp"], rel=1e-12)


def test_missing_code_fails():
    rows = [row for row in dac_rows() if row["code"] != 72]
    with pytest.raises(BenchError):
        model_bench.bias_sources(rows, CORNER, BASE)


def test_repeated_code_fails():
    rows = dac_rows()
    with pytest.raises(BenchError):
        model_bench.bias_sources(rows + rows[:1], CORNER, BASE)


def test_wrong_condition_fails():
    with pytest.raises(BenchError):
        model_bench.bias_sources(dac_rows(Condition("corner", 1.08, 27)), CORNER, BASE)


def test_operating_point_off_the_settled_point_fails():
    with pytest.raises(BenchError):
        model_bench.bias_sources(dac_rows(), CORNER, 1.05 * BASE)


def test_dead_reference_fails():
    rows = dac_rows()
    for row in rows:
        row["i_thr"] = 1e-12
    with pytest.raises(BenchError):
        model_bench.bias_sources(rows, CORNER, BASE)


# core

def core_rows(charge=0.61e-12, vref=0.3, td_a=300e-9, td_b_term=8e-15, currents=(35e-9, 49e-9),
              order=(0, 1)):
    """Core points with a known charge and a delay of td_a + td_b_term / I."""
    rows = []
    for index in order:
        current = currents[index]
        ramp = charge / current
        delay = td_a + td_b_term / current
        rows.append({"condition": "corner", "code": model_bench.CORE_CODES[index],
                     "period": 2 * (ramp + delay), "ramp_b": ramp * 1.001, "ramp_a": ramp * 0.999,
                     "vref": vref, "i_ramp": current, "vdd": 1.2, "temp": 27.0})
    return rows


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_core_gives_charge_and_delay(order):
    core = model_bench.core_parameters(core_rows(order=order), CORNER, 80e-9)
    assert core["c_eff"] == pytest.approx(0.61e-12 / 0.3)
    assert core["r_thr"] == pytest.approx(0.3 / 80e-9)
    assert core["delay"][32] == pytest.approx(300e-9 + 8e-15 / 35e-9)
    assert core["delay"][96] == pytest.approx(300e-9 + 8e-15 / 49e-9)
    values = dict(core, i_thr=80e-9)
    for current in (35e-9, 42e-9, 49e-9, 60e-9):
        expected = 0.61e-12 / current + 300e-9 + 8e-15 / current
        assert model_bench.model_half_period(values, current) == pytest.approx(expected, rel=1e-12)


def test_core_missing_current_fails():
    with pytest.raises(BenchError):
        model_bench.core_parameters(core_rows()[:1], CORNER, 80e-9)


def test_core_ramp_longer_than_half_fails():
    rows = core_rows()
    rows[0]["ramp_a"] = rows[0]["period"]
    with pytest.raises(BenchError):
        model_bench.core_parameters(rows, CORNER, 80e-9)


def test_nominal_current_without_delay():
    values = {"c_eff": 2e-12, "r_thr": 3.75e6, "i_thr": 80e-9, "td_a": 0.0, "td_b": 0.0}
    expected = 2e-12 * 3.75e6 * 80e-9 * 2 * 32768
    assert model_bench.nominal_current(values) == pytest.approx(expected, rel=1e-9)


# errors

def test_error_sign_follows_the_model():
    assert model_bench.error_pct(32768 * 1.003, 32768) == pytest.approx(0.3)
    assert model_bench.error_pct(32768 * 0.997, 32768) == pytest.approx(-0.3)
    with pytest.raises(BenchError):
        model_bench.error_pct(32768, 0)


def test_worst_error_in_both_orders():
    assert model_bench.worst_error({0: -0.3, 32: 0.9, 64: 0.1, 127: 0.2}, (0, 64, 127)) == 0.3
    assert model_bench.worst_error({0: 0.2, 32: -0.9, 64: 0.1, 127: -0.5}, (0, 64, 127)) == 0.5


def test_worst_error_needs_every_code():
    with pytest.raises(BenchError):
        model_bench.worst_error({0: 0.1, 64: 0.1}, (0, 64, 127))


# the model in Icarus against the same arithmetic

def model_values():
    values = {"c_eff": 2.05e-12, "r_thr": 3.7e6, "i_thr": 79e-9, "td_a": 250e-9, "td_b": 4e-3,
              "i_base": BASE, "i_push_extra": UNIT, "i_push_curve": 8e4, "i_pull_curve": 1.2e6}
    for bit in range(6):
        values[f"i_push{bit}"] = UNIT * 2 ** bit
        values[f"i_pull{bit}"] = 1.02 * UNIT * 2 ** bit
    return values


def test_icarus_is_installed():
    # The model tests below need Icarus, and a machine without it must fail them, not skip.
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_model_frequency_matches_its_formula(tmp_path):
    corner_values = model_values()
    warm = dict(corner_values, c_eff=1.01 * corner_values["c_eff"])
    low = dict(corner_values, td_a=1.1 * corner_values["td_a"])
    params = model_bench.params_text("tt", CORNER, [
        (CORNER, corner_values), (Condition("temp_end", 1.2, 70.0), warm),
        (Condition("supply_end", 1.08, 27.0), low)])
    points = [(0, 1.2, 27.0), (64, 1.2, 27.0), (127, 1.2, 27.0), (64, 1.2, 70.0), (64, 1.08, 27.0)]
    frequencies = model_bench.run_model(tmp_path, params, points)
    for (code, _, _), values, frequency in zip(points, [corner_values] * 3 + [warm, low], frequencies):
        current = model_bench.ramp_current(values, code)
        expected = 0.5 / model_bench.model_half_period(values, current)
        assert frequency == pytest.approx(expected, rel=1e-6)


def test_model_with_a_missing_quantity_fails(tmp_path):
    params = model_bench.params_text("tt", CORNER, [(CORNER, model_values())])
    params = "\n".join(line for line in params.splitlines() if not line.startswith("td_b"))
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, params, [(64, 1.2, 27.0)])


def test_model_adds_supply_and_temperature_shifts_off_both_axes(tmp_path):
    corner_values = model_values()
    high = dict(corner_values, td_a=0.9 * corner_values["td_a"], i_thr=1.004 * corner_values["i_thr"])
    cold = dict(corner_values, c_eff=0.995 * corner_values["c_eff"], i_base=1.01 * BASE)
    params = model_bench.params_text("tt", CORNER, [
        (CORNER, corner_values), (Condition("supply_near", 1.32, 27.0), high),
        (Condition("temp_near", 1.2, 0.0), cold)])
    combined = {name: high[name] + cold[name] - corner_values[name] for name in corner_values}
    frequency, = model_bench.run_model(tmp_path, params, [(64, 1.32, 0.0)])
    current = model_bench.ramp_current(combined, 64)
    assert frequency == pytest.approx(0.5 / model_bench.model_half_period(combined, current), rel=1e-6)
    assert "is outside the measured" not in (tmp_path / "model_points.log").read_text()


def test_model_warns_once_outside_its_measured_range(tmp_path):
    corner_values = model_values()
    params = model_bench.params_text("tt", CORNER, [
        (CORNER, corner_values), (Condition("supply_end", 1.08, 27.0), corner_values),
        (Condition("temp_end", 1.2, 70.0), corner_values)])
    model_bench.run_model(tmp_path, params, [(64, 1.2, 27.0), (64, 1.4, 27.0), (64, 1.2, 90.0)])
    log = (tmp_path / "model_points.log").read_text()
    assert log.count("is outside the measured") == 1
    assert "supply 1.4 V is outside the measured 1.08 to 1.2 V" in log


# figures against the architecture's budgets

def figure_values(delays=(400e-9, 450e-9), td_a=300e-9):
    values = dict(model_values(), i_push_curve=0.0, i_pull_curve=0.0, td_a=td_a, td_b=0.0,
                  c_eff=2e-12, r_thr=3.75e6, i_thr=80e-9, vref=0.3)
    for bit in range(6):
        values[f"i_pull{bit}"] = UNIT * 2 ** bit
    values["delay"] = dict(zip(model_bench.CORE_CODES, delays))
    return values


def figures_of(corner_values, supply_values, supply_vdd=1.08):
    conditions = [(CORNER, corner_values), (Condition("supply_end", supply_vdd, 27.0), supply_values),
                  (Condition("temp_end", 1.2, 70.0), corner_values)]
    keys = [("corner", code) for code in model_bench.CODES] + [("supply_end", 64), ("temp_end", 64)]
    hz = {key: 32768.0 for key in keys}
    return model_bench.model_figures(conditions, hz, hz)


def test_lsb_is_the_mean_step_over_the_nominal_current():
    figures = figures_of(figure_values(td_a=0.0), figure_values(td_a=0.0))
    # 0.6 pC to threshold and no delay: I_nom = 0.6 pC * 2 * 32768 Hz = 39.32 nA
    assert figures["i_nom_na"] == pytest.approx(39.3216, rel=1e-4)
    assert figures["lsb_pct"] == pytest.approx(100 * UNIT / 39.3216e-9, rel=1e-4)
    assert figures["lsb_pct"] == pytest.approx(0.55949, rel=1e-4)


def test_td_is_the_longer_delay_in_both_orders():
    assert figures_of(figure_values((400e-9, 450e-9)), figure_values())["td_ns"] == pytest.approx(450)
    assert figures_of(figure_values((450e-9, 400e-9)), figure_values())["td_ns"] == pytest.approx(450)


def test_td_shift_is_scaled_to_the_supply_range():
    # 10 ns over the 0.12 V from 1.2 to 1.08 V is 20 ns over the 0.24 V range, either sign
    later = figures_of(figure_values(td_a=300e-9), figure_values(td_a=310e-9))
    earlier = figures_of(figure_values(td_a=300e-9), figure_values(td_a=290e-9))
    assert later["td_shift_ns"] == pytest.approx(20.0, rel=1e-6)
    assert earlier["td_shift_ns"] == pytest.approx(20.0, rel=1e-6)
    full_range = figures_of(figure_values(td_a=300e-9), figure_values(td_a=310e-9), supply_vdd=0.96)
    assert full_range["td_shift_ns"] == pytest.approx(10.0, rel=1e-6)
