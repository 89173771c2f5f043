import math
import re
from pathlib import Path

import numpy as np
import pytest

import model
import model_alone
import model_bench

CASES = Path(__file__).resolve().parent / "cases"
FAST_HZ = 1e12  # a pole far above every test signal


def make_params(theta_on=0.2, theta_off=0.25, latency_on=3e-6, latency_off=2e-6, refractory=7e-6, leak=0.0,
                k_bw=FAST_HZ / 1e-9, f2=FAST_HZ, chain=FAST_HZ, density=(0.0, 0.0), temp_c=27.0):
    volts = 64.0 * model.thermal_voltage(temp_c)
    found = {
        "temp_c": temp_c, "a_t": 64.0, "k_bw_hz_per_a": k_bw, "f2_hz": f2, "f_chain_hz": chain,
        "vref_v": 1.5, "reset_offset_v": 0.01, "on_offset_v": -0.002, "off_offset_v": 0.003,
        "latency_on_s": latency_on, "latency_off_s": latency_off, "refractory_s": refractory, "leak_v_per_s": leak,
        "noise_iph_a": np.array([1e-12, 1e-7]), "noise_frequency_hz": np.array([1.0, 1e6]),
        "noise_density_1": np.full(2, density[0]), "noise_density_2": np.full(2, density[1]),
    }
    found["von_v"] = 1.5 + 0.01 - theta_on * volts + 0.002
    found["voff_v"] = 1.5 + 0.01 + theta_off * volts - 0.003
    return model.check_params(found)


# PARAMETER FILES

def test_parameter_file_reads_back(tmp_path):
    params = model.read_params(CASES / "model_params.txt")
    assert params["a_t"] == 64
    assert params["noise_density"].shape == (2, 3)
    model.write_params(tmp_path / "again.txt", params, "round trip")
    again = model.read_params(tmp_path / "again.txt")
    for name in model.SCALARS:
        assert again[name] == pytest.approx(params[name], rel=1e-6)


@pytest.mark.parametrize("case, entry", [
    ("model_params_missing.txt", "a_t"),
    ("model_params_garbled.txt", "a_t"),
    ("model_params_short.txt", "noise_density_2"),
])
def test_bad_parameter_file_names_the_entry(case, entry):
    with pytest.raises(ValueError, match=entry):
        model.read_params(CASES / case)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no file"):
        model.read_params(tmp_path / "absent.txt")


def test_unknown_or_repeated_entry_fails(tmp_path):
    text = (CASES / "model_params.txt").read_text()
    (tmp_path / "typo.txt").write_text(text + "a_tt = 64\n")
    with pytest.raises(ValueError, match="a_tt"):
        model.read_params(tmp_path / "typo.txt")
    (tmp_path / "twice.txt").write_text(text + "leak_v_per_s = 1\n")
    with pytest.raises(ValueError, match="leak_v_per_s"):
        model.read_params(tmp_path / "twice.txt")


def test_threshold_lines_out_of_order_fail(tmp_path):
    text = (CASES / "model_params.txt").read_text().replace("von_v = 1.17", "von_v = 1.87")
    (tmp_path / "swapped.txt").write_text(text)
    with pytest.raises(ValueError, match="von_v"):
        model.read_params(tmp_path / "swapped.txt")


# FILTERS

def test_first_order_matches_the_recursion():
    rng = np.random.default_rng(3)
    x = np.cumsum(rng.standard_normal(3000)) * 0.01
    alpha = np.exp(rng.uniform(-8, 6, x.size))
    reference, state = np.empty_like(x), x[0]
    for index in range(x.size):
        decay, previous = math.exp(-alpha[index]), x[index - 1] if index else x[0]
        state = decay * state + x[index] - decay * previous - (1 - decay) / alpha[index] * (x[index] - previous)
        reference[index] = state
    assert np.max(np.abs(model.first_order(x, alpha) - reference)) < 1e-9


def test_ramp_through_a_pole_lags_by_its_time_constant():
    dt, pole = 1e-8, 1e5
    x = np.arange(20000) * dt * 1e3
    y = model.first_order(x, 2 * np.pi * pole * dt)
    assert x[-1] - y[-1] == pytest.approx(1e3 / (2 * np.pi * pole), rel=1e-6)


def test_bandwidth_of_known_poles():
    assert model.bandwidth_hz(1e3) == pytest.approx(1e3, rel=1e-9)
    assert model.bandwidth_hz(1e3, 1e3) == pytest.approx(1e3 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    assert model.bandwidth_hz(1e3, 1e9) == pytest.approx(1e3, rel=1e-5)


def test_photoreceptor_bandwidth_leaves_out_the_chain_pole():
    pixel = model.Pixel(make_params(k_bw=1e3 / 2e-9, f2=1e9, chain=100.0), 2e-9)
    assert pixel.photoreceptor_bandwidth_hz() == pytest.approx(1e3, rel=1e-5)
    assert pixel.bandwidth_hz() < 101.0


# EVENTS

def test_ramp_gives_events_at_known_times():
    params = make_params()
    pixel = model.Pixel(params, 1e-9)
    slope, dt = 1e3, 1e-7
    x = slope * np.arange(8000) * dt
    events = pixel.run(x, dt, noise=False)
    first = pixel.theta_on / slope + 3e-6
    period = 3e-6 + 7e-6 + pixel.theta_on / slope
    assert pixel.theta_on == pytest.approx(0.2, rel=1e-9)
    assert list(events.polarity[:3]) == [1, 1, 1]
    assert events.times[:3] == pytest.approx([first, first + period, first + 2 * period], abs=1e-10)


def test_falling_ramp_gives_off_events_at_known_times():
    params = make_params()
    pixel = model.Pixel(params, 1e-9)
    slope, dt = -1e3, 1e-7
    x = slope * np.arange(6000) * dt
    events = pixel.run(x, dt, noise=False)
    assert pixel.theta_off == pytest.approx(0.25, rel=1e-9)
    assert list(events.polarity[:2]) == [-1, -1]
    assert events.times[0] == pytest.approx(0.25 / 1e3 + 2e-6, abs=1e-10)


def test_step_through_the_photocurrent_pole_gives_its_delay():
    step, iph, pole, dt = 0.5, 1e-9, 1e5, 2e-9
    # The pole follows the photocurrent after the step, iph exp(step).
    params = make_params(k_bw=pole / (iph * math.exp(step)))
    time = np.arange(5000) * dt
    x = np.where(time >= 1e-6, step, 0.0)
    events = model.Pixel(params, iph).run(x, dt, noise=False)
    expected = 1e-6 + math.log(step / (step - 0.2)) / (2 * np.pi * pole) + 3e-6
    assert events.polarity[0] == 1
    assert events.times[0] == pytest.approx(expected, abs=5e-9)


def test_step_through_the_chain_pole_gives_its_delay():
    pole, dt = 7e4, 1e-8
    params = make_params(chain=pole)
    time = np.arange(4000) * dt
    x = np.where(time >= 1e-6, 0.5, 0.0)
    events = model.Pixel(params, 1e-9).run(x, dt, noise=False)
    expected = 1e-6 + math.log(0.5 / 0.3) / (2 * np.pi * pole) + 3e-6
    assert events.times[0] == pytest.approx(expected, abs=2e-8)


def test_on_ramp_never_gives_off_events():
    params = make_params(leak=0.5, density=(1e-5, 1e-5), k_bw=2.5e14, f2=2.5e6, chain=7e4)
    dt = 1e-7
    x = 500.0 * np.arange(40000) * dt
    events = model.Pixel(params, 2e-9).run(x, dt, seed=4)
    assert events.on_count >= 5
    assert events.off_count == 0


def test_leakage_drives_off_events_in_the_dark():
    params = make_params(leak=0.2)
    pixel = model.Pixel(params, 1e-9)
    dt = 1e-4
    events = pixel.run(np.zeros(50000), dt, noise=False)
    drift = (pixel.off_trip - pixel.reset_level) / 0.2
    assert events.on_count == 0
    assert events.times[:2] == pytest.approx([drift + 2e-6, 2 * drift + 2 * 2e-6 + 7e-6], rel=1e-6)


def test_reset_until_holds_off_the_first_event():
    pixel = model.Pixel(make_params(), 1e-9)
    dt = 1e-7
    x = 1e3 * np.arange(5000) * dt
    events = pixel.run(x, dt, noise=False, reset_until=100e-6)
    assert events.times[0] == pytest.approx(100e-6 + 0.2 / 1e3 + 3e-6, abs=1e-10)


# NOISE

def test_flat_spectrum_gives_its_rms():
    density = 2e-5
    params = make_params(density=(density, density))
    expected = density * math.sqrt(1e6 - 1)
    assert model.noise_rms(params, 1e-9) == pytest.approx(expected, rel=1e-3)
    drawn = model.draw_noise(params, 1e-9, 1 << 22, 0.25e-6, np.random.default_rng(7))
    assert np.std(drawn) == pytest.approx(expected, rel=0.03)


def test_noise_spectrum_between_photocurrents_is_interpolated_on_a_log_scale():
    params = make_params(density=(1e-4, 1e-6))
    # 1e-12 to 1e-7 A is five decades, so 1e-9.5 A lies halfway in log
    assert model.noise_density(params, 10 ** -9.5)[0] == pytest.approx(1e-5, rel=1e-9)
    with pytest.raises(ValueError, match="no noise spectrum"):
        model.noise_density(params, 1e-6)


def test_same_seed_gives_same_events():
    params = make_params(density=(1e-4, 1e-4))
    pixel = model.Pixel(params, 1e-9)
    x = np.zeros(50000)
    first = pixel.run(x, 1e-6, seed=11)
    again = pixel.run(x, 1e-6, seed=11)
    other = pixel.run(x, 1e-6, seed=12)
    assert first.times.size > 3
    assert np.array_equal(first.times, again.times) and np.array_equal(first.polarity, again.polarity)
    assert not np.array_equal(first.times, other.times)


# BENCH POST-PROCESSING

def two_pole_responses(k_bw, f2, extra=None):
    frequency = np.logspace(0, 8, 161)
    responses = {}
    for iph in model_bench.PHOTOCURRENTS.values():
        poles = (k_bw * iph, f2) + ((extra,) if extra else ())
        responses[iph] = (frequency, 0.0259 * model.pole_response(frequency, *poles))
    return responses


def test_photoreceptor_fit_recovers_its_poles():
    k_bw, f2, worst_db = model_bench.fit_photoreceptor(two_pole_responses(2.6e14, 2.5e6))
    assert k_bw == pytest.approx(2.6e14, rel=1e-3)
    assert f2 == pytest.approx(2.5e6, rel=1e-3)
    assert worst_db < 0.01


def test_chain_fit_recovers_its_pole():
    chain, worst_db = model_bench.fit_chain(two_pole_responses(2.6e14, 2.5e6, 7e4), 2.6e14, 2.5e6)
    assert chain == pytest.approx(7e4, rel=1e-3)


def test_measured_bandwidth_of_one_pole():
    frequency = np.logspace(0, 7, 141)
    response = 1 / (1 + 1j * frequency / 5e3)
    assert model_bench.measured_bandwidth(frequency, response) == pytest.approx(5e3, rel=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.measured_bandwidth(frequency[:20], response[:20])


def test_read_figures_takes_numbers_only():
    log = "a_t = 64.19\nnoise_rms = nan\nnote = void\n  theta_on = 0.2088  \nx = 1 2\n"
    figures = model_bench.read_figures(log)
    assert figures["a_t"] == 64.19 and figures["theta_on"] == 0.2088
    assert "note" not in figures and "x" not in figures
    assert math.isnan(figures["noise_rms"])


def test_first_on_contrast_reads_the_ramp_at_the_request():
    events = model.Events(np.array([0.5e-3, 0.7e-3]), np.array([1, 1]))
    contrast, wrong = model_bench.first_on_contrast(events, model_bench.threshold_ramp)
    assert contrast == pytest.approx(0.15)
    assert wrong == 0
    events = model.Events(np.array([0.3e-3, 0.7e-3]), np.array([-1, 1]))
    assert model_bench.first_on_contrast(events, model_bench.threshold_ramp) == (pytest.approx(0.25), 1)


def test_deck_drops_cells_that_the_netlist_provides(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel a b\n.ends pixel\n.subckt photoreceptor a\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = model_bench.make_deck("threshold.sp", header, netlist, {"iph": "20p"})
    assert "cells/pixel.spice comes from the netlist" in deck
    assert ".subckt adaptation" in deck
    assert ".param iph=20p" in deck and ".param iph=2n" not in deck
    assert deck.splitlines()[1] == f".include {header}"
    with pytest.raises(model_bench.BenchError, match="nothing_here"):
        model_bench.make_deck("threshold.sp", header, netlist, {"nothing_here": "1"})


def test_bench_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        model_bench.main()


def test_bench_ramp_matches_the_threshold_deck():
    deck = (model_bench.TEMPLATES / "threshold.sp").read_text()
    points = re.search(r"^vstim logi 0 pwl\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    scale = {"m": 1e-3, "u": 1e-6}
    values = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in points]
    times, levels = values[0::2], values[1::2]
    assert model_bench.threshold_ramp(np.array(times)) == pytest.approx(levels, abs=1e-12)
    release = re.search(r"^vack ack_drive 0 pwl\(0 \{vddd\} (\d+)u", deck, re.MULTILINE).group(1)
    assert model_bench.RELEASE_S == pytest.approx(float(release) * 1e-6)



# MODEL ALONE

def test_model_alone_writes_the_sections(tmp_path, monkeypatch):
    monkeypatch.setattr(model_alone, "FREQUENCIES_HZ", np.array([1e3]))
    monkeypatch.setattr(model_alone, "LATENCY_CURRENTS", [2e-9])
    monkeypatch.setattr(model_alone, "NOISE_DURATION_S", 0.02)
    out = tmp_path / "model.md"
    case = str(CASES / "model_params.txt")
    model_alone.main(["--typical", case, "--hot", case, "--out", str(out), "--made-by", "make model"])
    text = out.read_text()
    for line in ("## Events per cycle", "| frequency_hz | on_20p | off_20p | on_2n | off_2n | on_20n | off_20n |",
                 "## Bandwidth and latency", "| iph_a | bandwidth_hz | latency_us |",
                 "## Noise events", "| case | iph_a | temp_c | on_per_s | off_per_s |", "`make model`"):
        assert line in text


def test_model_alone_with_a_garbled_file_fails(tmp_path):
    case = str(CASES / "model_params.txt")
    with pytest.raises(SystemExit, match="a_t"):
        model_alone.main(["--typical", case, "--hot", str(CASES / "model_params_garbled.txt"),
                          "--out", str(tmp_path / "model.md")])
    assert not (tmp_path / "model.md").exists()


def test_model_alone_without_the_bench_output_fails(tmp_path):
    case = str(CASES / "model_params.txt")
    with pytest.raises(SystemExit, match="no bench output"):
        model_alone.main(["--typical", case, "--hot", case, "--out", str(tmp_path / "model.md"),
                          "--bench-output", str(tmp_path / "absent.log")])
    assert not (tmp_path / "model.md").exists()
