import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import channel  # noqa: E402

# An ideal channel: 25 pF of plates and no coupling, a sensor node 10 pF above the sensor, and a
# loop so fast and an op-amp so strong that nothing is left to settle or to gain.
CI = 25.0
OTHERS = 10.0


def ideal(**changes):
    values = dict(
        vb_v=0.35, vexc_v=0.1, plate_pf=CI / channel.PLATES, gain_levels_v=(0.0, 3.0), gains=(1e30, 1e30),
        slew_rise_v_per_us=1e12, slew_fall_v_per_us=1e12, loop_sensor_pf=321.3, loop_code=16,
        reference_gain=6.4 / CI, sensor_gain=321.3 / CI, sensor_gain_low=121.3 / CI, sensor_step_pf=200.0,
        reference_gain_code0=4.8 / CI, beta=CI / (CI + 321.3 + OTHERS), unity_integrate_hz=1e15, unity_reset_hz=1e15,
        noise_mv=0.1, offset_mv=0.0, reset_charge_fc=0.0, phi2_delay_us=0.05, phi1_delay_us=0.08, phi1_fall_us=0.0014)
    values.update(changes)
    return channel.Parameters(**values)


def charge_equation(sensor_pf, code, vexc=0.1, ci=CI):
    return (vexc * sensor_pf - 1.0 * 0.1 * (48 + code)) / ci


def deck_values():
    decks = {deck: {} for deck, _ in channel.SOURCES.values()}
    p = ideal(gain_levels_v=tuple(0.25 + 0.15 * n for n in range(channel.GAIN_LEVELS)),
              gains=tuple(4e5 - 1e4 * n for n in range(channel.GAIN_LEVELS)))
    for field, (deck, name) in channel.SOURCES.items():
        decks[deck][name] = float(getattr(p, field))
    for index in range(channel.GAIN_LEVELS):
        decks["gain"][f"gain_level_{index}"] = p.gain_levels_v[index]
        decks["gain"][f"gain_{index}"] = p.gains[index]
    return decks


# KNOWN ANSWER

def test_ideal_channel_gives_the_charge_equation():
    step = channel.output_step(ideal(), 321.3, 16)
    assert step.total_v == pytest.approx(charge_equation(321.3, 16), abs=1e-12)
    assert step.charge_v == pytest.approx(1.0292, abs=1e-9)


def test_ideal_channel_at_every_code():
    for code in (0, 1, 15, 31):
        assert channel.output_step(ideal(), 63.9, code).total_v == pytest.approx(charge_equation(63.9, code), abs=1e-12)


def test_ideal_parameters_leave_no_coupling_and_the_intended_node():
    p = ideal()
    assert channel.coupling_pf(p) == pytest.approx(0.0, abs=1e-12)
    assert channel.unit_pf(p) == pytest.approx(0.1)
    assert channel.node_pf(p, 63.9) == pytest.approx(63.9 + OTHERS)


# FACTORS OF TWO

def test_double_drive_doubles_the_sensor_charge():
    low = channel.output_step(ideal(), 321.3, 16).total_v
    high = channel.output_step(ideal(vexc_v=0.2), 321.3, 16).total_v
    assert high - low == pytest.approx(0.1 * 321.3 / CI, rel=1e-9)


def test_double_plates_halve_the_step():
    p = ideal(plate_pf=2 * CI / channel.PLATES, reference_gain=6.4 / 50.0, sensor_gain=321.3 / 50.0,
              sensor_gain_low=121.3 / 50.0, reference_gain_code0=4.8 / 50.0, beta=50.0 / (50.0 + 321.3 + OTHERS))
    assert channel.output_step(p, 321.3, 16).total_v == pytest.approx(charge_equation(321.3, 16) / 2, rel=1e-9)


def test_double_sensor_gain_halves_the_feedback_and_the_unit():
    p = ideal(sensor_gain=2 * 321.3 / CI, sensor_gain_low=2 * 121.3 / CI)
    assert channel.feedback_total_pf(p) == pytest.approx(CI / 2)
    assert channel.unit_pf(p) == pytest.approx(0.05)
    assert channel.coupling_pf(p) == pytest.approx(-CI / 2)


def test_line_coupling_that_never_switches_cancels():
    bus = 0.05 / CI
    p = ideal(sensor_gain=321.3 / CI + bus, sensor_gain_low=121.3 / CI + bus,
              reference_gain=6.4 / CI + bus, reference_gain_code0=4.8 / CI + bus)
    assert channel.feedback_total_pf(p) == pytest.approx(CI)
    assert channel.unit_pf(p) == pytest.approx(0.1)


@pytest.mark.parametrize("changes", [dict(sensor_gain_low=321.3 / CI), dict(reference_gain_code0=6.4 / CI)])
def test_gains_that_do_not_grow_fail(changes):
    with pytest.raises(channel.ModelError):
        channel.unit_pf(ideal(**changes))


def test_double_unit_doubles_the_reference_charge():
    p = ideal(reference_gain=12.8 / CI, reference_gain_code0=9.6 / CI)
    assert channel.output_step(p, 321.3, 16).total_v == pytest.approx((32.13 - 12.8) / CI, rel=1e-9)


def test_half_gain_doubles_the_gain_error():
    strong = channel.output_step(ideal(gains=(1e4, 1e4)), 321.3, 16).gain_v
    weak = channel.output_step(ideal(gains=(5e3, 5e3)), 321.3, 16).gain_v
    beta = CI / (CI + 321.3 + OTHERS)
    assert strong == pytest.approx(-1.0292 / 1e4 / beta, rel=2e-3)
    assert weak == pytest.approx(2 * strong, rel=2e-3)


def test_double_time_constant_halves_the_exponent():
    fast = -channel.output_step(ideal(unity_integrate_hz=1e5), 321.3, 16).settling_v
    slow = -channel.output_step(ideal(unity_integrate_hz=5e4), 321.3, 16).settling_v
    turns = channel.integrate_us(ideal()) * 2 * math.pi * 0.1
    assert fast == pytest.approx(1.0292 * math.exp(-turns), rel=1e-6)
    assert math.log(slow / 1.0292) == pytest.approx(math.log(fast / 1.0292) / 2, rel=1e-6)


def test_reset_charge_and_offset_move_the_step_by_themselves():
    base = channel.output_step(ideal(), 321.3, 16).total_v
    moved = channel.output_step(ideal(reset_charge_fc=-150.0, offset_mv=-1.0), 321.3, 16).total_v
    assert moved - base == pytest.approx(0.150 / CI - 0.001, abs=1e-9)


def test_double_reset_charge_doubles_its_step():
    one = channel.output_step(ideal(reset_charge_fc=-75.0), 321.3, 16).injection_v
    two = channel.output_step(ideal(reset_charge_fc=-150.0), 321.3, 16).injection_v
    assert one == pytest.approx(0.075 / CI, rel=1e-9)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_noise_scales_with_the_noise_gain():
    p = ideal()
    ratio = channel.feedback_factor(p, 321.3) / channel.feedback_factor(p, 63.9)
    assert channel.output_noise_mv(p, 63.9) == pytest.approx(0.1 * ratio)
    assert channel.output_noise_mv(p, 321.3) == pytest.approx(0.1)


# SIGNS

def test_larger_code_lowers_the_output_by_one_unit():
    p = ideal()
    drop = channel.output_step(p, 63.9, 10).total_v - channel.output_step(p, 63.9, 11).total_v
    assert drop == pytest.approx(0.1 / CI, rel=1e-9)


def test_finite_gain_and_settling_fall_short_of_a_rising_step():
    step = channel.output_step(ideal(gains=(1e3, 1e3), unity_integrate_hz=3e5), 321.3, 16)
    assert step.gain_v < 0
    assert step.settling_v < 0


def test_a_falling_step_is_left_short_from_below():
    step = channel.output_step(ideal(gains=(1e3, 1e3), unity_integrate_hz=3e5), 63.9, 31)
    assert step.charge_v < 0
    assert step.gain_v > 0
    assert step.settling_v > 0


def test_an_unsettled_reset_carries_into_the_step_through_the_node():
    p = ideal(unity_reset_hz=1e5, slew_fall_v_per_us=1e12)
    step = channel.output_step(p, 321.3, 16, previous_v=1.0)
    beta = CI / (CI + 321.3 + OTHERS)
    left = math.exp(-channel.reset_us(p) * 2 * math.pi * 0.1)
    assert step.reset_v == pytest.approx(-left * (1 / beta - 1), rel=1e-6)


def test_slewing_then_exponential():
    assert channel.settling_left(0.5, 1.0, 1.0, 2.0) == pytest.approx(0.5 * math.exp(-2.0))
    assert channel.settling_left(10.0, 1.0, 1.0, 10.0) == pytest.approx(math.exp(-1.0))
    assert channel.settling_left(-10.0, 1.0, 1.0, 10.0) == pytest.approx(-math.exp(-1.0))
    assert channel.settling_left(10.0, 1.0, 1.0, 4.0) == pytest.approx(6.0)


# MISSING OR GARBLED PARAMETERS

def test_deck_values_give_the_parameters():
    p = channel.parameters(deck_values(), 0.1)
    assert p.unity_integrate_hz == 1e15
    assert p.gains[0] == 4e5


@pytest.mark.parametrize("deck, name", [("loop", "sensor_gain"), ("loop", "beta"), ("switching", "reset_charge_fc"),
                                        ("slew", "slew_rise_v_per_us"), ("gain", "gain_4")])
def test_missing_parameter_fails_and_names_its_deck(deck, name):
    decks = deck_values()
    del decks[deck][name]
    with pytest.raises(channel.ModelError, match=f"the {deck} deck printed no {name}"):
        channel.parameters(decks, 0.1)


def test_garbled_parameter_fails():
    text = "beta = 6.88e-02\nf_unity_int = 1.7e+0x5\n"
    values = channel.read_values(text)
    assert values["beta"] == pytest.approx(0.0688)
    decks = deck_values()
    decks["loop"]["f_unity_int"] = values["f_unity_int"]
    with pytest.raises(channel.ModelError, match="not a number"):
        channel.parameters(decks, 0.1)


@pytest.mark.parametrize("deck, name, value", [("loop", "beta", -0.07), ("gain", "plate_pf", 0.0),
                                               ("loop", "code", 16.5), ("gain", "gain_3", 0.5)])
def test_impossible_parameter_fails(deck, name, value):
    decks = deck_values()
    decks[deck][name] = value
    with pytest.raises(channel.ModelError):
        channel.parameters(decks, 0.1)


def test_missing_deck_fails():
    decks = deck_values()
    del decks["switching"]
    with pytest.raises(channel.ModelError, match="switching deck"):
        channel.parameters(decks, 0.1)


def test_output_outside_the_gain_sweep_fails():
    with pytest.raises(channel.ModelError, match="outside the gain sweep"):
        channel.output_step(ideal(gain_levels_v=(0.3, 1.0)), 321.3, 16)


def test_code_outside_the_array_fails():
    with pytest.raises(channel.ModelError):
        channel.output_step(ideal(), 63.9, 32)


# TRIM SEARCH

def test_search_ends_on_the_largest_code_above_vb():
    code, residual = channel.trim(ideal())
    assert code == 15
    assert residual == pytest.approx(0.09 / CI, abs=1e-12)


def test_comparator_offset_moves_the_end_by_whole_codes():
    assert channel.trim(ideal(), comparator_offset_mv=4.0) == (14, pytest.approx(0.19 / CI, abs=1e-12))
    assert channel.trim(ideal(), comparator_offset_mv=-1.0) == (16, pytest.approx(-0.01 / CI, abs=1e-12))


def test_residual_is_one_sided_within_one_step():
    for sensor_pf in (63.9, 64.05, 64.2, 64.35):
        _, residual = channel.trim(ideal(), sensor_pf)
        assert 0 < residual <= 0.1 / CI + 1e-12


def test_search_decides_msb_first():
    seen = []

    def noise():
        seen.append(len(seen))
        return 0.0

    channel.trim(ideal(), noise=noise)
    assert seen == [0, 1, 2, 3, 4]


# FIGURES

def test_step_error_in_both_orders():
    assert channel.step_error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert channel.step_error_pct(1.0, 1.01) == pytest.approx(100 * 0.01 / 1.01)
    assert channel.step_error_pct(0.99, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("model, transistor", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_step_error_refuses_what_is_no_step(model, transistor):
    with pytest.raises(channel.ModelError):
        channel.step_error_pct(model, transistor)


def test_worst_keeps_the_sign_in_both_orders():
    assert channel.worst([3.0, -5.0]) == -5.0
    assert channel.worst([-5.0, 3.0]) == -5.0
    assert channel.worst([5.0, -3.0]) == 5.0
    with pytest.raises(channel.ModelError):
        channel.worst([])


def test_yield_counts_both_sides_of_the_limit():
    assert channel.yield_pct([1.0, 25.0, -21.0, 19.9, -20.0]) == pytest.approx(60.0)
    with pytest.raises(channel.ModelError):
        channel.yield_pct([])


SPREADS = channel.Spreads(offset_sigma_mv=0.8, charge_sigma_fc=5.0, comparator_mean_mv=1.0, comparator_sigma_mv=1.4,
                          unit_sigma=0.004, plate_sigma=0.0015)
NO_SPREAD = channel.Spreads(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def test_monte_carlo_repeats_and_holds_the_nominal_without_spread():
    p = ideal()
    first = channel.monte_carlo(p, 20, 3, SPREADS)
    assert channel.monte_carlo(p, 20, 3, SPREADS) == first
    flat = channel.monte_carlo(dataclasses.replace(p, noise_mv=1e-12), 5, 3, NO_SPREAD)
    for residual in flat:
        assert residual == pytest.approx(1000 * 0.09 / CI, abs=0.5)
    shifted = channel.monte_carlo(dataclasses.replace(p, noise_mv=1e-12), 5, 3,
                                  dataclasses.replace(NO_SPREAD, comparator_mean_mv=4.0))
    for residual in shifted:
        assert residual == pytest.approx(1000 * 0.19 / CI, abs=0.5)


def test_wider_comparator_spread_widens_the_residuals():
    p = dataclasses.replace(ideal(), noise_mv=1e-12)
    narrow = channel.monte_carlo(p, 300, 4, dataclasses.replace(NO_SPREAD, comparator_sigma_mv=1.0))
    wide = channel.monte_carlo(p, 300, 4, dataclasses.replace(NO_SPREAD, comparator_sigma_mv=8.0))
    assert max(map(abs, wide)) > max(map(abs, narrow)) + 2.0


def test_array_draw_is_centred():
    import random

    rng = random.Random(5)
    arrays = [channel.draw_array(rng, 0.004, 0.0015) for _ in range(200)]
    assert sum(array.fixed for array in arrays) / 200 == pytest.approx(48, rel=1e-3)
    assert sum(array.bits[4] for array in arrays) / 200 == pytest.approx(16, rel=2e-3)


# SPREADS FROM SAMPLES

def samples(**changes):
    values = {"offset_mv": [1.0, 3.0], "reset_charge_fc": [-80.0, -70.0, -90.0], "trip_mv": [2.0, 4.0],
              "unit_pf": [0.099, 0.101], "plate_pf": [0.69, 0.71]}
    values.update(changes)
    return values


def test_spreads_known_answer():
    spreads = channel.spreads_from(samples())
    assert spreads.offset_sigma_mv == pytest.approx(math.sqrt(2))
    assert spreads.charge_sigma_fc == pytest.approx(10.0)
    assert spreads.comparator_mean_mv == pytest.approx(3.0)
    assert spreads.comparator_sigma_mv == pytest.approx(math.sqrt(2))
    assert spreads.unit_sigma == pytest.approx(0.001 * math.sqrt(2) / 0.1)
    assert spreads.plate_sigma == pytest.approx(0.01 * math.sqrt(2) / 0.7)


@pytest.mark.parametrize("name, values", [("trip_mv", [2.0]), ("offset_mv", [1.0, math.nan]), ("unit_pf", [])])
def test_spreads_refuse_too_few_or_garbled_samples(name, values):
    with pytest.raises(channel.ModelError, match=name):
        channel.spreads_from(samples(**{name: values}))


def test_spreads_refuse_a_missing_figure():
    values = samples()
    del values["plate_pf"]
    with pytest.raises(channel.ModelError, match="plate_pf"):
        channel.spreads_from(values)


# BENCH SCRIPT

def test_failed_measure_and_errors_void_a_log():
    for line in ("Error: no such vector v(x)", " meas tran vout_end find v(vout) at=1e-5 failed!",
                 "Timestep too small; time = 1e-6", "error: VOUT sits off full scale"):
        assert bench.TROUBLE.search(line)
    for line in ("vout_end = 1.38", "Note: Starting dynamic gmin stepping", "offset_mv = -0.05"):
        assert not bench.TROUBLE.search(line)


def test_code_must_be_a_code():
    assert bench.code_of({"code": 16.0}, "step") == 16
    for value in (16.5, -1.0, 32.0):
        with pytest.raises(bench.BenchError):
            bench.code_of({"code": value}, "step")
    with pytest.raises(channel.ModelError):
        bench.code_of({}, "step")


def test_mismatch_header_switches_mismatch_and_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib x\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = bench.mismatch_header(1007).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=1007" in text


@pytest.mark.parametrize("body", [".option seed=1\n", ".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n.option seed=1\n"])
def test_header_without_a_mismatch_switch_or_seed_fails(tmp_path, monkeypatch, body):
    header = tmp_path / "header.spice"
    header.write_text(body)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(1001)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.setting("DIR")
