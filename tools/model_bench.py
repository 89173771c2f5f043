#!/usr/bin/env python3
"""Block simulations of the pixel channel at one corner, the model fitted to them, and the model's ON
threshold against the transistors' on the same ramp."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402
import model  # noqa: E402

TEMPLATES = ROOT / "benches/model"
PHOTOCURRENTS = {"20p": 20e-12, "200p": 200e-12, "2n": 2e-9, "20n": 20e-9}
JOBS = 2
RUN_LIMIT_S = 1800  # a hung ngspice must end the bench, never stall it

# Threshold ramp of benches/model/threshold.sp
RAMP_START_S = 0.2e-3
RAMP_SLOPE_PER_S = 500.0
RAMP_END_S = 1.0e-3
RELEASE_S = 50e-6
RAMP_IPH_A = 2e-9

FAULT_LINE = re.compile(r"^\s*(error\b|error:)|timestep too small|simulation\(s\) aborted|\baborted\b|"
                        r"no such vector|cannot open|could not find|unknown subckt|unknown model",
                        re.IGNORECASE)
FALLBACK_LINE = re.compile(r"transient op", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# DECKS

def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def inline(path, provided, overrides, applied, depth=0):
    """The lines of a project deck with its project includes inlined. A cells/ file whose subcircuits
    the netlist provides is dropped, and a .param line named in overrides takes the override's value."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing deck file {path}")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        param = re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if include:
            target = Path(include.group(1))
            if target.is_absolute():
                lines.append(line)
                continue
            target = ROOT / target
            if not target.is_file():
                raise BenchError(f"{path.name} includes {include.group(1)}, which does not exist")
            if target.parent == ROOT / "cells":
                defined = subckt_names(target.read_text())
                if defined and defined <= provided:
                    lines.append(f"* {include.group(1)} comes from the netlist")
                    continue
                if defined & provided:
                    raise BenchError(f"{include.group(1)} defines {sorted(defined & provided)}, which the netlist "
                                     "provides, beside subcircuits that it does not")
            lines.append(f"* from {include.group(1)}")
            lines.extend(inline(target, provided, overrides, applied, depth + 1))
        elif param and param.group(1).lower() in overrides:
            name = param.group(1).lower()
            lines.append(f".param {name}={overrides[name]}")
            applied.add(name)
        else:
            lines.append(line)
    return lines


def make_deck(template, header, netlist, overrides=None):
    overrides = {name.lower(): value for name, value in (overrides or {}).items()}
    provided = subckt_names(Path(netlist).read_text())
    applied = set()
    body = inline(TEMPLATES / template, provided, overrides, applied)
    missing = set(overrides) - applied
    if missing:
        raise BenchError(f"{template} has no .param line for {sorted(missing)}")
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"


# NGSPICE RUNS

def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_one(name, text, folder):
    run_folder = Path(folder, name)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, env=env, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = done.stdout + done.stderr
    (run_folder / "deck.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if FAULT_LINE.search(line)]
    if done.returncode != 0 or faults:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {faults[:3]}")
    if any(FALLBACK_LINE.search(line) for line in log.splitlines()):
        raise BenchError(f"{name}: the operating point converged only by the transient fallback")
    return run_folder, log


def run_decks(decks, folder):
    """decks: {name: (text, [figures it must print])}. Returns {name: (run folder, figures)}."""
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_one, name, text, folder) for name, (text, _) in decks.items()}
        for name, future in futures.items():
            try:
                run_folder, log = future.result()
            except BenchError as error:
                errors.append(str(error))
                continue
            figures = read_figures(log)
            absent = [figure for figure in decks[name][1] if figure not in figures or not np.isfinite(figures[figure])]
            if absent:
                errors.append(f"{name}: no value for {', '.join(absent)}")
                continue
            results[name] = (run_folder, figures)
    if errors:
        raise BenchError("; ".join(errors))
    return results


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"unreadable {path}: {error}") from None
    if data.shape[1] < columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no usable data")
    return data


# FITS

def passband(frequency, response, reference_hz, floor_db):
    """Points at or above reference_hz, normalised there, down to floor_db below it."""
    frequency, response = np.asarray(frequency), np.asarray(response)
    reference = int(np.argmin(np.abs(np.log(frequency / reference_hz))))
    magnitude = np.abs(response / response[reference])
    used = (frequency >= frequency[reference]) & (magnitude >= 10 ** (-floor_db / 20))
    if np.count_nonzero(used) < 5:
        raise BenchError(f"too few points within {floor_db} dB of the passband")
    return frequency[used], magnitude[used]


def fit_poles(responses, fixed, start, reference_hz=0.0, floor_db=6.0):
    """Real poles fitted to the log magnitude over the passband down to floor_db, jointly at every
    photocurrent. responses: {iph: (frequency, complex response)}. fixed(logs, iph) gives the poles at iph
    for the fitted parameters exp(logs). Returns the parameters and the worst error in dB."""
    points = [(iph, *passband(frequency, response, reference_hz or frequency[0], floor_db))
              for iph, (frequency, response) in responses.items()]

    def residual(logs):
        return np.concatenate([np.log(magnitude / np.abs(model.pole_response(frequency, *fixed(logs, iph))))
                               for iph, frequency, magnitude in points])

    fit = least_squares(residual, np.log(start), method="lm")
    if not fit.success:
        raise BenchError(f"the pole fit did not converge: {fit.message}")
    worst_db = float(np.max(np.abs(residual(fit.x)))) * 20 / np.log(10)
    return np.exp(fit.x), worst_db


def fit_photoreceptor(responses):
    """k_bw and f2 from the photoreceptor's response {iph: (frequency, vph per ln I)}."""
    corners = [measured_bandwidth(*response) / iph for iph, response in responses.items()]
    start = [np.median(corners), 10 * max(measured_bandwidth(*response) for response in responses.values())]
    (k_bw, f2), worst_db = fit_poles(responses, lambda logs, iph: (np.exp(logs[0]) * iph, np.exp(logs[1])), start)
    return float(k_bw), float(f2), worst_db


def fit_chain(responses, k_bw, f2, reference_hz=100.0):
    """The pole of the preamplifier and the held differencing stage from the response {iph: (frequency,
    vdiff per ln I)}, with the photoreceptor's poles known. It is normalised at reference_hz, well above
    the high-pass corner that the held reset switch leaves."""
    start = [min(measured_bandwidth(*response, reference_hz) for response in responses.values())]
    (chain,), worst_db = fit_poles(responses, lambda logs, iph: (k_bw * iph, f2, np.exp(logs[0])), start,
                                   reference_hz)
    return float(chain), worst_db


def measured_bandwidth(frequency, response, reference_hz=0.0):
    """Upper -3 dB frequency of a response normalised at reference_hz (default its first point)."""
    frequency, response = np.asarray(frequency), np.asarray(response)
    reference = int(np.argmin(np.abs(np.log(frequency / (reference_hz or frequency[0])))))
    magnitude = np.abs(response / response[reference])
    below = np.nonzero((magnitude < 2 ** -0.5) & (np.arange(frequency.size) > reference))[0]
    if below.size == 0:
        raise BenchError("a response never falls 3 dB within its sweep")
    index = below[0]
    # log-log interpolation between the two points around -3 dB
    left, right = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (left - np.log(2 ** -0.5)) / (left - right)
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def first_on_contrast(events, ramp):
    """Log contrast of the ramp at the first ON request, and the number of OFF requests before it."""
    on = np.nonzero(events.polarity > 0)[0]
    if on.size == 0:
        return None, events.off_count
    return float(ramp(events.times[on[0]])), int(np.sum(events.polarity[: on[0]] < 0))


def threshold_ramp(time):
    return np.clip((np.asarray(time) - RAMP_START_S) * RAMP_SLOPE_PER_S, 0.0, None)


# BENCH

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run it through signoff sim)")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"missing {path}")
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        seed = int(seed_text) if seed_text else 1
    except ValueError as error:
        raise BenchError(f"unreadable corner setting: {error}") from None
    return folder, header, netlist, temp_c, seed


def copy_spiceinit(folder):
    try:
        source = kit.kit_root() / "libs.tech/ngspice/.spiceinit"
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    if not source.is_file():
        raise BenchError(f"no {source}")
    shutil.copy(source, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def deck_list(header, netlist):
    decks = {}
    for name in PHOTOCURRENTS:
        decks[f"noise_{name}"] = (make_deck("noise.sp", header, netlist, {"iph": name}),
                                  ["vdiff_offset_mv", "vo_error_mv", "midband_gain", "noise_rms_spice"])
    decks["backend"] = (make_deck("backend.sp", header, netlist),
                        ["on_offset_mv", "off_offset_mv", "on_latency_us", "off_latency_us", "on_reset_us",
                         "off_reset_us"])
    decks["threshold"] = (make_deck("threshold.sp", header, netlist),
                          ["theta_on", "t_on", "req_off_min_v", "req_on_early_v", "half_level"])
    decks["gain"] = (make_deck("gain.sp", header, netlist),
                     ["a_t", "a_pr", "gain_vv", "reset_offset_mv", "vref_v", "von_v", "voff_v", "vo_drift_mv",
                      "req_on_min_v", "req_off_min_v"])
    for name in PHOTOCURRENTS:
        decks[f"photoreceptor_{name}"] = (make_deck("photoreceptor.sp", header, netlist, {"iph": name}),
                                          ["photoreceptor_dc_gain"])
    decks["leakage"] = (make_deck("leakage.sp", header, netlist),
                        ["leak_fa", "vdiff_leak_mv", "vdiff_hold_mv", "c_hold_ff"])
    return decks


def require(condition, message):
    if not condition:
        raise BenchError(message)


def build_params(results, temp_c, vdd):
    figures = {name: values for name, (_, values) in results.items()}

    # GAIN AND OFFSETS
    gain = figures["gain"]
    require(gain["vo_drift_mv"] <= 2, f"vo drifted by {gain['vo_drift_mv']:.3g} mV in the gain run, so the "
            "adaptation loops had not settled")
    require(min(gain["req_on_min_v"], gain["req_off_min_v"]) > vdd / 2, "a request fired during the gain steps")
    backend = figures["backend"]

    # LEAKAGE
    leakage = figures["leakage"]
    require(abs(leakage["vdiff_leak_mv"]) < 5, f"the leakage servo left vdiff {leakage['vdiff_leak_mv']:.3g} mV "
            "from vref")
    require(abs(leakage["vdiff_hold_mv"]) < 50, f"the anchored hold sits {leakage['vdiff_hold_mv']:.3g} mV from vref")
    require(leakage["c_hold_ff"] > 0, "no capacitance from the hold run")

    # PHOTORECEPTOR
    responses, bandwidths = {}, {}
    for name, iph in PHOTOCURRENTS.items():
        data = read_wrdata(results[f"photoreceptor_{name}"][0] / "response.txt", 3)
        responses[iph] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
        bandwidths[name] = measured_bandwidth(*responses[iph])
    k_bw, f2, fit_error_db = fit_photoreceptor(responses)

    # NOISE AND THE CHAIN'S POLE
    grid, densities, spice_rms, chain_responses, chain_bandwidths = None, [], {}, {}, {}
    for name, iph in PHOTOCURRENTS.items():
        noise = figures[f"noise_{name}"]
        require(abs(noise["vdiff_offset_mv"]) <= 50, f"noise at {name}A: vdiff {noise['vdiff_offset_mv']:.3g} mV from vref")
        require(abs(noise["vo_error_mv"]) <= 50, f"noise at {name}A: vo {noise['vo_error_mv']:.3g} mV from vref2")
        require(noise["midband_gain"] > 0, f"noise at {name}A: no midband gain")
        data = read_wrdata(results[f"noise_{name}"][0] / "noise.txt", 2)
        if grid is None:
            grid = data[:, 0]
        require(data.shape[0] == grid.size and np.allclose(data[:, 0], grid), f"noise at {name}A: another frequency grid")
        # Referred through the midband gain, as the noise row is, so the drawn noise already carries the
        # chain's own shaping and the model adds it after its poles.
        densities.append(data[:, 1] / noise["midband_gain"])
        spice_rms[name] = noise["noise_rms_spice"]
        data = read_wrdata(results[f"noise_{name}"][0] / "gain.txt", 3)
        chain_responses[iph] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
        chain_bandwidths[name] = measured_bandwidth(*chain_responses[iph], 100.0)
    f_chain, chain_error_db = fit_chain(chain_responses, k_bw, f2)

    params = {
        "temp_c": temp_c,
        "a_t": gain["a_t"],
        "k_bw_hz_per_a": k_bw,
        "f2_hz": f2,
        "f_chain_hz": f_chain,
        "vref_v": gain["vref_v"],
        "von_v": gain["von_v"],
        "voff_v": gain["voff_v"],
        "reset_offset_v": gain["reset_offset_mv"] * 1e-3,
        "on_offset_v": backend["on_offset_mv"] * 1e-3,
        "off_offset_v": backend["off_offset_mv"] * 1e-3,
        "latency_on_s": backend["on_latency_us"] * 1e-6,
        "latency_off_s": backend["off_latency_us"] * 1e-6,
        "refractory_s": (backend["on_reset_us"] + backend["off_reset_us"]) / 2 * 1e-6,
        "leak_v_per_s": leakage["leak_fa"] / leakage["c_hold_ff"],
        "noise_iph_a": np.array(list(PHOTOCURRENTS.values())),
        "noise_frequency_hz": grid,
        "noise_density": np.array(densities),
    }
    checked = model.check_params({**{name: value for name, value in params.items() if name != "noise_density"},
                                  **{f"noise_density_{index}": density
                                     for index, density in enumerate(densities, 1)}}, "the bench's figures")
    extra = {"a_pr": gain["a_pr"], "gain_vv": gain["gain_vv"], "fit_error_db": fit_error_db,
             "chain_error_db": chain_error_db, "bandwidths": bandwidths, "chain_bandwidths": chain_bandwidths, "spice_rms": spice_rms, "c_hold_ff": leakage["c_hold_ff"],
             "leak_fa": leakage["leak_fa"]}
    return checked, extra


def main():
    try:
        folder, header, netlist, temp_c, seed = environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        copy_spiceinit(folder)
        results = run_decks(deck_list(header, netlist), folder)
        params, extra = build_params(results, temp_c, vdd)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        model.write_params(folder / "model_params.txt", params,
                           f"model parameters at {corner}, {vdd} V, {temp_c} C, from tools/model_bench.py")
        params = model.read_params(folder / "model_params.txt")

        # ON RAMP THROUGH THE TRANSISTORS AND THE MODEL
        transistors = results["threshold"][1]
        require(transistors["req_on_early_v"] > transistors["half_level"], "an ON request before the ramp")
        require(transistors["req_off_min_v"] > transistors["half_level"], "an OFF request during the ON ramp")
        pixel = model.Pixel(params, RAMP_IPH_A)
        dt = 50e-9
        time = np.arange(int(round(RAMP_END_S / dt)) + 1) * dt
        events = pixel.run(threshold_ramp(time), dt, seed=seed, reset_until=RELEASE_S + params["refractory_s"])
        theta_model, wrong = first_on_contrast(events, threshold_ramp)
        require(theta_model is not None, "the model gave no ON event on the ramp")
        require(wrong == 0, f"the model gave {wrong} OFF events on the ON ramp")
        theta_transistors = transistors["theta_on"]
        require(theta_transistors > 0, f"the transistors' ON threshold is {theta_transistors}")
        error_pct = 100 * abs(theta_model - theta_transistors) / theta_transistors

        latency_1n = model.Pixel(params, 1e-9).step_latency()
        require(latency_1n is not None, "the model gave no ON event for a +0.5 step at 1 nA")
    except (BenchError, ValueError) as error:
        sys.exit(f"model_bench: {error}")

    ut = model.thermal_voltage(temp_c)
    lines = [
        ("theta_on_model", theta_model),
        ("theta_on_transistors", theta_transistors),
        ("theta_on_error_pct", error_pct),
        ("theta_on_formula", pixel.theta_on),
        ("theta_off_formula", pixel.theta_off),
        ("a_t", params["a_t"]),
        ("a_pr", extra["a_pr"]),
        ("gain_vv", extra["gain_vv"]),
        ("ut_mv", ut * 1e3),
        ("k_bw_hz_per_a", params["k_bw_hz_per_a"]),
        ("f2_hz", params["f2_hz"]),
        ("f_chain_hz", params["f_chain_hz"]),
        ("photoreceptor_fit_error_db", extra["fit_error_db"]),
        ("chain_fit_error_db", extra["chain_error_db"]),
    ]
    for name, iph in PHOTOCURRENTS.items():
        poles = (params["k_bw_hz_per_a"] * iph, params["f2_hz"])
        lines.append((f"photoreceptor_bandwidth_{name}_hz", extra["bandwidths"][name]))
        lines.append((f"photoreceptor_bandwidth_{name}_model_hz", model.bandwidth_hz(*poles)))
        lines.append((f"bandwidth_{name}_hz", extra["chain_bandwidths"][name]))
        lines.append((f"bandwidth_{name}_model_hz", model.Pixel(params, iph).bandwidth_hz()))
    lines += [
        ("reset_offset_mv", params["reset_offset_v"] * 1e3),
        ("on_offset_mv", params["on_offset_v"] * 1e3),
        ("off_offset_mv", params["off_offset_v"] * 1e3),
        ("latency_on_us", params["latency_on_s"] * 1e6),
        ("latency_off_us", params["latency_off_s"] * 1e6),
        ("latency_1n_model_us", latency_1n * 1e6),
        ("refractory_us", params["refractory_s"] * 1e6),
        ("leak_fa", extra["leak_fa"]),
        ("c2_ff", extra["c_hold_ff"]),
        ("leak_v_per_s", params["leak_v_per_s"]),
    ]
    for name, iph in PHOTOCURRENTS.items():
        lines.append((f"noise_rms_{name}", model.noise_rms(params, iph)))
        lines.append((f"noise_rms_{name}_spice", extra["spice_rms"][name]))
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
