"""Tests of the model's parameters and figures"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "tools")]

import dtc  # noqa: E402
import waves  # noqa: E402
import model  # noqa: E402
from sequences import FINE, PERIOD, WIDE  # noqa: E402

STEP = 40e-12


def core_delays(early_delay, late_delay, bend=0.0):
    """Core-run delays of one route pair: the output moves from the early route to the late one by code."""
    delays = {}
    for wide in (FINE, WIDE):
        for early in (0, 1):
            first = early_delay if early == 0 else late_delay
            last = (late_delay if early == 0 else early_delay) + STEP
            for code in range(17):
                share = code / 16 + bend * math.sin(math.pi * code / 16)
                delays[(wide, early, code)] = (first + share * (last - first), STEP)
    return delays


def test_weights_run_from_zero_to_one_and_keep_their_bend():
    delays = core_delays(500e-12, 503e-12, bend=0.01)
    weights = model.weights_of(delays, FINE, 0, list(range(17)))
    assert weights[0] == 0 and weights[16] == pytest.approx(1)
    assert weights[8] == pytest.approx(0.5 + 0.01, abs=1e-9)


def test_weights_between_measured_codes_are_interpolated():
    delays = core_delays(500e-12, 500e-12, bend=0.02)
    weights = model.weights_of(delays, WIDE, 1, model.WEIGHT_CODES)
    assert weights[4] == pytest.approx(0.25 + 0.02 * math.sin(math.pi / 4))
    assert weights[6] == pytest.approx((weights[4] + weights[8]) / 2)


def test_weights_of_a_flat_output_fail():
    delays = {(FINE, 0, code): (500e-12, STEP) for code in range(17)}
    with pytest.raises(dtc.MeasureError, match="does not move"):
        model.weights_of(delays, FINE, 0, model.WEIGHT_CODES)


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_route_delays_keep_the_sign_of_the_offset(offset):
    delays = core_delays(500e-12, 500e-12 + offset)
    route_a, route_b = model.route_delays(delays, FINE, model.WEIGHT_CODES)
    assert route_a == pytest.approx(500e-12) and route_b - route_a == pytest.approx(offset)


def test_parameters_put_the_route_offset_on_odd_taps_only():
    elements = [STEP] * 32
    arrival = {(k, FINE): 1e-9 + k * STEP for k in range(17)}
    route = {FINE: [600e-12, 602e-12]}
    weights = {(FINE, 0): [code / 16 for code in range(17)], (FINE, 1): [code / 16 for code in range(17)]}
    mux = {k: 300e-12 + (1e-12 if k == 5 else 0) for k in range(17)}
    values = model.parameters(elements, arrival, mux, route, weights, 1.8, -0.1, [FINE])
    assert values["t0_fine_ps"] == [pytest.approx(1900)]
    errors = values["tap_error_fine_ps"]
    assert errors[0] == 0 and errors[2] == pytest.approx(0) and errors[3] == pytest.approx(2)
    assert errors[5] == pytest.approx(3)
    assert values["element_ps"][5] == pytest.approx(40)


def test_parameter_file_is_read_back_by_name(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, {"vdd0": [1.8], "element_ps": [40.0, 41.5]}, "tt", copied=True)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Sumskew model parameters at tt") and "repeat the fine" in lines[1]
    assert lines[2:] == ["vdd0 1.8", "element_ps 40 41.5"]


def write_delays(path, delay_of):
    lines = ["range code delay_ps"] + [f"{wide} {code} {delay_of(wide, code):.4f}" for wide in (0, 1) for code in range(256)]
    path.write_text("\n".join(lines) + "\n")


def test_inl_of_a_bowed_sweep(tmp_path):
    path = tmp_path / "delays.txt"
    write_delays(path, lambda wide, code: 1000 + code * 2.5 * (wide + 1) + (7.5 if code == 128 and wide == 0 else 0))
    delays = model.read_delays(path)
    inl = model.inl_lsb(delays, FINE)
    assert dtc.worst(inl) == pytest.approx(3.0, abs=1e-3)
    assert abs(dtc.worst(model.inl_lsb(delays, WIDE))) < 1e-3


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("range code delay_ps\n0 0 nan\n", "not 'range code delay_ps'"),
    ("range code delay_ps\n0 zero 1.0\n", "not 'range code delay_ps'"),
    ("range code delay_ps\n0 0 1.0\n", "have no delay"),
])
def test_garbled_or_short_model_delays_fail(tmp_path, text, message):
    path = tmp_path / "delays.txt"
    path.write_text(text)
    with pytest.raises(dtc.MeasureError, match=message):
        model.read_delays(path)


def test_missing_model_delays_fail(tmp_path):
    with pytest.raises(dtc.MeasureError, match="can't read"):
        model.read_delays(tmp_path / "none.txt")


@pytest.mark.parametrize("sign", [1, -1])
def test_model_error_is_referred_to_the_first_code_in_the_transistors_lsb(sign):
    codes = list(range(0, 256, 4))
    transistors = {code: 2e-9 + code * 2.5e-12 for code in codes}
    model_delays = {code: 1e-9 + code * 2.5e-12 + (sign * 5e-12 if code == 100 else 0) for code in codes}
    errors = model.model_error_lsb(model_delays, transistors, codes)
    assert dtc.worst(errors) == pytest.approx(sign * 2.0)
    assert errors[0] == 0


def test_model_error_of_a_falling_sweep_fails():
    codes = [0, 4, 8]
    with pytest.raises(dtc.MeasureError, match="do not rise"):
        model.model_error_lsb({code: 0.0 for code in codes}, {code: -code * 1e-12 for code in codes}, codes)


def test_line_mux_and_core_runs_cover_their_periods():
    stimulus, steps = model.line_stimulus([FINE, WIDE])
    assert steps == [(FINE, 0.0)] * model.LINE_WARMUP + [(FINE, 0.0), (WIDE, 0.0), (FINE, model.SUPPLY_SHIFT)]
    assert f".param periods={len(steps)} " in stimulus
    supply = next(line for line in stimulus.splitlines() if line.startswith("Vsupply"))
    change = model.REF_START + (len(steps) - 2) * PERIOD + model.SELECT_CHANGE
    assert f"{change * 1e9:.4f}n {{vdd+0.0}} {(change + model.EDGE) * 1e9:.4f}n {{vdd+0.02}})" in supply
    stimulus, steps = model.mux_stimulus()
    assert steps[model.LINE_WARMUP:] == list(range(9)) and stimulus.count("Vtap") == 17
    levels = model.mux_levels(8)
    assert levels["sel_a8"] == 1 and levels["sel_b7"] == 1 and levels["sel_a_n8"] == 0 and levels["sel_a0"] == 0
    stimulus, steps = model.core_stimulus([FINE, WIDE], 1e-9, {FINE: STEP, WIDE: 2 * STEP})
    assert len(steps) == model.CORE_WARMUP + 10 + model.CORE_SETTLE + 10
    assert model.core_levels(FINE, 1, 3)["pair_a2"] == 1 and model.core_levels(FINE, 0, 3)["pair_a2"] == 0


def test_core_edges_put_the_late_route_a_step_after_the_early_one():
    stimulus, steps = model.core_stimulus([FINE], 1e-9, {FINE: STEP})
    lines = {line.split()[0]: line for line in stimulus.splitlines() if line.startswith("Vedge")}
    period = model.CORE_WARMUP + 5
    start = model.REF_START + period * PERIOD + 1e-9
    assert steps[period] == (FINE, 1, 0)
    assert f"{(start + STEP) * 1e9:.4f}n" in lines["Vedge_a"] and f"{start * 1e9:.4f}n" in lines["Vedge_b"]


def line_run(path, element, arrival, shifted_element):
    """A line run with rising element edges and falling tap edges at known times in each period."""
    steps = model.line_steps([FINE, WIDE])
    end = model.REF_START + (len(steps) + 0.7) * PERIOD
    starts = [model.REF_START + period * PERIOD for period in range(len(steps) + 1)]
    time, ref = waves.square([(start, start + PERIOD / 2) for start in starts], end)
    columns = {"v(ref)": ref}
    for k in range(33):
        edges = [(start + 0.5e-9 + k * (shifted_element if shift else element), start + 4e-9)
                 for start, (_, shift) in zip(starts, steps)]
        columns[f"v(e{k})"] = waves.square(edges, end)[1]
    for k in range(17):
        edges = [(start + arrival(k, wide), start + 4.5e-9) for start, (wide, _) in zip(starts, steps)]
        columns[f"v(t{k})"] = [waves.VDD - volts for volts in waves.square(edges, end)[1]]
    waves.write(path, time, columns)
    return steps


def test_line_run_gives_element_delays_tap_arrivals_and_the_supply_coefficient(tmp_path):
    steps = line_run(tmp_path / "line.txt", 40e-12, lambda k, wide: 0.6e-9 + k * 43e-12 * (wide + 1), 39.2e-12)
    elements, arrival = model.line_measure(tmp_path / "line.txt", waves.VDD, steps)
    assert elements[(FINE, 0.0)] == pytest.approx([40e-12] * 32, abs=0.05e-12)
    assert arrival[(3, FINE)] == pytest.approx(0.6e-9 + 129e-12, abs=0.05e-12)
    assert arrival[(3, WIDE)] == pytest.approx(0.6e-9 + 258e-12, abs=0.05e-12)
    shifted = elements[(FINE, model.SUPPLY_SHIFT)]
    assert (model.line_span(shifted) / model.line_span(elements[(FINE, 0.0)]) - 1) / model.SUPPLY_SHIFT == pytest.approx(-1.0, abs=0.01)


def test_line_run_with_a_missing_edge_fails(tmp_path):
    steps = line_run(tmp_path / "line.txt", 40e-12, lambda k, wide: 0.6e-9 if k != 7 or wide == FINE else 20e-9, 40e-12)
    with pytest.raises(dtc.MeasureError, match="t7 has no falling edge"):
        model.line_measure(tmp_path / "line.txt", waves.VDD, steps)


def test_mux_run_times_each_tap_to_its_own_route(tmp_path):
    _, steps = model.mux_stimulus()
    end = model.REF_START + (len(steps) + 0.7) * PERIOD
    starts = [model.REF_START + period * PERIOD for period in range(len(steps))]
    time, _ = waves.square([], end)
    columns = {}
    for k in range(17):
        edges = [(start + model.TAP_FALL, start + model.TAP_RISE) for start in starts]
        columns[f"v(t{k})"] = [waves.VDD - volts for volts in waves.square(edges, end)[1]]
    for name, tap_of in (("v(a)", lambda m: 2 * m), ("v(b)", lambda m: 2 * min(m, 7) + 1)):
        edges = [(start + model.TAP_FALL + 150e-12 + tap_of(m) * 1e-12, start + model.TAP_RISE + 0.3e-9)
                 for start, m in zip(starts, steps)]
        columns[name] = [waves.VDD - volts for volts in waves.square(edges, end)[1]]
    waves.write(tmp_path / "mux.txt", time, columns)
    delays = model.mux_measure(tmp_path / "mux.txt", waves.VDD, steps)
    assert sorted(delays) == list(range(17))
    assert delays[16] == pytest.approx(166e-12, abs=0.05e-12) and delays[5] == pytest.approx(155e-12, abs=0.05e-12)


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98)])
def test_committed_parameters_place_every_code(tmp_path, corner, vdd):
    delays = model.run_model(tmp_path, ROOT / "model" / "parameters" / f"{corner}.params", vdd)
    fine = delays[(FINE, 255)] - delays[(FINE, 0)]
    wide = delays[(WIDE, 255)] - delays[(WIDE, 0)]
    assert 300e-12 < fine < 1.5e-9
    assert wide / fine == pytest.approx(2, abs=0.1)
