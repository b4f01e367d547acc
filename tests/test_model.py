import math
import os
import re
import sys

import numpy as np
import pytest

from model import (FAR_POLE, PARAMETERS, BenchError, complex_columns, deck_body, figures, fit_noise,
                   fit_response, held_gate_steps, input_capacitance, input_resistance, model_response, noise_density,
                   output_resistance, read_parameters, real_columns, results, write_parameters)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from records import at_frequencies, compare, report  # noqa: E402

FREQUENCY = np.logspace(5, 8, 151)
NOISE_FREQUENCY = np.linspace(2.5e6, 7.5e6, 201)


# GAIN FIT
@pytest.mark.parametrize("truth, rout", [
    ({"gain": 15.65, "pole": 130e6, "q": 0.197, "zero_tau": 1.9e-9}, 3600.0),
    ({"gain": 0.264, "pole": 246e6, "q": 1.36, "zero_tau": -6.6e-10}, 300.0),
])
def test_fit_recovers_gain_poles_and_zero(truth, rout):
    fit = fit_response(FREQUENCY, model_response(FREQUENCY, truth, rout), rout)
    for key in ("gain", "pole", "q"):
        assert fit[key] == pytest.approx(truth[key], rel=1e-3)
    assert fit["zero_tau"] == pytest.approx(truth["zero_tau"], rel=1e-2)


def test_fitted_gain_is_the_plateau_not_the_5_mhz_point():
    truth = {"gain": 10.0, "pole": 12e6, "q": 0.5, "zero_tau": 0.0}
    response = model_response(FREQUENCY, truth, 100.0)
    fit = fit_response(FREQUENCY, response, 100.0)
    at_5mhz = abs(np.interp(5e6, FREQUENCY, np.abs(response)))
    assert fit["gain"] == pytest.approx(10.0, rel=1e-3)
    assert at_5mhz < 9.5


# A zero at 2 GHz, beyond the band, makes the square term of a pole pair negative.
def test_one_pole_in_band_puts_the_second_far_away():
    s = 2j * math.pi * FREQUENCY
    rout = 260.0
    response = (-0.27 * (1 - s * 1e-9) * (1 + s / (2 * math.pi * 2e9))
                / (1 + s / (2 * math.pi * 400e6)) / (1 + s * rout * 0.5e-12))
    fit = fit_response(FREQUENCY, response, rout)
    omega = 2 * math.pi * fit["pole"]
    low = omega * (1 / (2 * fit["q"]) - math.sqrt(1 / (4 * fit["q"] ** 2) - 1)) / (2 * math.pi)
    assert fit["gain"] == pytest.approx(0.27, rel=1e-3)
    assert fit["pole"] ** 2 / low == pytest.approx(FAR_POLE, rel=1e-6)
    assert low == pytest.approx(400e6, rel=0.3)
    assert np.max(np.abs(20 * np.log10(np.abs(model_response(FREQUENCY, fit, rout) / response)))) < 0.02


def test_fit_rejects_a_curve_that_does_not_invert():
    response = -model_response(FREQUENCY, {"gain": 15.0, "pole": 100e6, "q": 0.3, "zero_tau": 0.0}, 1000.0)
    with pytest.raises(BenchError):
        fit_response(FREQUENCY, response, 1000.0)


@pytest.mark.parametrize("response", [np.full(151, np.nan + 0j), np.zeros(151, dtype=complex), -np.ones(3)])
def test_fit_rejects_a_garbled_curve(response):
    with pytest.raises(BenchError):
        fit_response(FREQUENCY[:response.size], response, 1000.0)


# NOISE FIT
def test_noise_fit_recovers_white_flicker_and_slope():
    truth = {"noise_white": 2e-9, "noise_flicker": 6e-9, "noise_slope": 1.1}
    fit = fit_noise(NOISE_FREQUENCY, noise_density(NOISE_FREQUENCY, truth))
    assert fit["noise_white"] == pytest.approx(2e-9, rel=1e-2)
    assert fit["noise_flicker"] == pytest.approx(6e-9, rel=1e-2)
    assert fit["noise_slope"] == pytest.approx(1.1, abs=1e-6)


def test_noise_fit_of_white_noise_has_no_flicker():
    fit = fit_noise(NOISE_FREQUENCY, np.full(NOISE_FREQUENCY.size, 4e-9))
    assert fit["noise_white"] == pytest.approx(4e-9, rel=1e-6)
    assert fit["noise_flicker"] < 1e-12


@pytest.mark.parametrize("density", [np.full(201, -1e-9), np.full(201, np.nan), np.ones(2) * 1e-9])
def test_noise_fit_rejects_a_garbled_density(density):
    with pytest.raises(BenchError):
        fit_noise(NOISE_FREQUENCY[:density.size], density)


# PORTS
def test_input_capacitance_and_resistance():
    frequency = np.array([1e5, 1e6, 1e7])
    inp = np.full(3, 0.5 + 0.1j)
    current = -inp * (1 / 300e3 + 2j * math.pi * frequency * 4e-12)
    assert input_capacitance(frequency, inp, current) == pytest.approx(4e-12, rel=1e-9)
    assert input_resistance(inp, current) == pytest.approx(300e3, rel=1e-9)
    with pytest.raises(BenchError):
        input_resistance(inp, -current)


def test_output_resistance_takes_the_load_out():
    frequency = np.array([1e6])
    impedance = 1 / (1 / 3600 + 2j * math.pi * frequency * 0.5e-12)
    assert output_resistance(frequency, impedance) == pytest.approx(3600, rel=1e-9)
    with pytest.raises(BenchError):
        output_resistance(frequency, -impedance)


# FIGURES
def test_errors_are_positive_in_both_orders():
    low = {"gain24_db": 23.5, "gain6_db": 6.0, "gainm12_db": -12.0, "f3db_mhz": 20.0, "vn_uvrms": 9.0}
    high = {"gain24_db": 24.0, "gain6_db": 6.2, "gainm12_db": -11.9, "f3db_mhz": 40.0, "vn_uvrms": 18.0}
    for model, circuit in ((low, high), (high, low)):
        found = results(model, circuit)
        assert found["gain_err_db"] == pytest.approx(0.5)
        assert found["gainm12_err_db"] == pytest.approx(0.1)
        assert found["f3db_mhz"] == model["f3db_mhz"]
        assert found["circuit_vn_uvrms"] == circuit["vn_uvrms"]
    assert results(low, high)["f3db_err_pct"] == pytest.approx(50)
    assert results(high, low)["f3db_err_pct"] == pytest.approx(100)


def test_figures_need_each_name_once_as_a_number():
    log = "".join(f"result {name} = {k + 1}.5\n" for k, name in
                  enumerate(("gain24_db", "gain6_db", "gainm12_db", "f3db_mhz", "vn_uvrms")))
    assert figures("gain24_db = 99\n" + log)["f3db_mhz"] == 4.5
    with pytest.raises(BenchError):
        figures(log.replace("result vn_uvrms = 5.5\n", ""))
    with pytest.raises(BenchError):
        figures(log + "result f3db_mhz = 3\n")
    with pytest.raises(BenchError):
        figures(log.replace("4.5", "$&f3db_mhz"))
    with pytest.raises(BenchError):
        figures(log.replace("4.5", "nan"))


# FILES
def test_complex_columns_read_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e5 1 2 1e5 3 -4\n 1e6 5 6 1e6 7 8\n")
    frequency, (first, second) = complex_columns(str(path), 2)
    assert list(frequency) == [1e5, 1e6]
    assert second[0] == 3 - 4j and first[1] == 5 + 6j


@pytest.mark.parametrize("text", ["", "1e5 1 2 1e5 3\n", "1e5 1 2 2e5 3 4\n", "1e5 one 2 1e5 3 4\n",
                                  "1e5 nan 2 1e5 3 4\n"])
def test_complex_columns_reject_a_garbled_file(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        complex_columns(str(path), 2)


def test_missing_files_fail(tmp_path):
    with pytest.raises(BenchError):
        complex_columns(str(tmp_path / "none.txt"), 1)
    with pytest.raises(BenchError):
        real_columns(str(tmp_path / "none.txt"), 1)
    with pytest.raises(BenchError):
        read_parameters(str(tmp_path / "none.txt"))


def test_parameters_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "model_parameters.txt"
    parameters = {name: 1.5 + k for k, name in enumerate(PARAMETERS)}
    write_parameters(str(path), parameters)
    assert read_parameters(str(path)) == parameters
    path.write_text(path.read_text().replace("rin = ", "rin : "))
    with pytest.raises(BenchError):
        read_parameters(str(path))
    write_parameters(str(path), {name: 1.0 for name in PARAMETERS[1:]})
    with pytest.raises(BenchError):
        read_parameters(str(path))


def test_model_has_exactly_the_fitted_parameters():
    with open(os.path.join(ROOT, "model", "nilecho_lna.va")) as handle:
        declared = set(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", handle.read(), re.M))
    assert declared == set(PARAMETERS) | {"gain_code"}


def test_deck_body_stops_at_the_control_block():
    body = deck_body("Title\n.include cells/top.sp\nVs src 0 ac 1\n.control\nop\n.endc\n.end\n", "/root")
    assert body.splitlines() == [".include /root/cells/top.sp", "Vs src 0 ac 1"]
    with pytest.raises(BenchError):
        deck_body("Title\n.include cells/top.sp\n.end\n", "/root")


# RECORDS
@pytest.mark.parametrize("difference, worst, where", [
    ([0.3, -0.7], -0.7, 2e6), ([-0.7, 0.3], -0.7, 1e6), ([0.8, -0.7], 0.8, 1e6), ([-0.7, 0.8], 0.8, 2e6)])
def test_compare_finds_the_worst_in_both_orders(difference, worst, where):
    frequency = np.array([1e6, 2e6])
    circuit = np.array([2.0, 3.0])
    found, at, misses = compare(frequency, circuit, circuit + difference, 0.5)
    assert found == pytest.approx(worst) and at == where
    assert [miss[0] for miss in misses] == [f for f, d in zip(frequency, difference) if abs(d) > 0.5]


def test_compare_relative_catches_a_factor_of_two():
    worst, where, misses = compare(np.array([1e6, 2e6]), [4.0, 4.0], [4.1, 8.0], 10, relative=True)
    assert worst == pytest.approx(100)
    assert where == 2e6 and len(misses) == 1
    with pytest.raises(BenchError):
        compare(np.array([1e6]), [4.0, 4.0], [4.0, 4.0], 10)


def test_model_frequencies_must_hold_the_circuits():
    model_frequency = np.array([1e5, 2e5, 4e5])
    assert list(at_frequencies(np.array([2e5, 4e5]), model_frequency, np.array([1, 2, 3]))) == [2, 3]
    with pytest.raises(BenchError):
        at_frequencies(np.array([3e5]), model_frequency, np.array([1, 2, 3]))


def test_report_lists_every_miss():
    gains = {"24": (151, -0.04, 1e5, []), "6": (151, 0.7, 6.3e7, [(6.3e7, 6.0, 6.7, 0.7)]),
             "m12": (151, 0.1, 1e8, [])}
    noise = (201, -12.0, 2.5e6, [(2.5e6, 5.0, 4.4, -12.0)], "9.03", 9.0)
    text = report(os.path.join(ROOT, "build", "run"), {"gain_24": 15.6}, gains, noise, {"gain_err_db": "0.01"})
    assert "Misses at 6 dB" in text and "| 63 | 6 | 6.7 | +0.7 |" in text
    assert "Misses at 24 dB" not in text
    assert "| 2.5 | 5 | 4.4 | -12 |" in text


def test_held_gate_steps_come_from_the_ac_bench():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "ac.sp")) as handle:
        steps = held_gate_steps(handle.read())
    assert steps[0] == "op" and steps[-1] == "alter vtx dc = 0"
    assert "alter rgn = 1" in steps and not any(step.startswith("ac ") for step in steps)


def test_bench_that_never_holds_the_gates_fails():
    with pytest.raises(BenchError):
        held_gate_steps("Title\n.control\nop\nac dec 10 1k 1meg\n.endc\n.end\n")
    with pytest.raises(BenchError):
        held_gate_steps("Title\nVs src 0 ac 1\n.end\n")
