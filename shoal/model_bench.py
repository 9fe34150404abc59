"""The model testbench, run by signoff as a command once a corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shoal import fit, measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "shoal_rx.osdi"
BENCHES = ROOT / "benches"

RESPONSIVITY = 0.85
PERIOD = 4e-9
EDGE = 187.5e-12
POWERS_UW = (12.5, 25.0, 50.0)
EXTINCTION_DB = 10.0
NOISE_STEP = 100e-12
NOISE_SEED = 1
RECORD = 1.2e-6
WINDOW = (0.6e-6, 1.2e-6)
IPH_AC = ("10.6u", "42.5u")

# the receiver and the model under the same light and noise samples, 200 rising edges after 450 ns
JITTER_IPH = "10.6u"
JITTER_RECORD = 1.26e-6
JITTER_START = 450e-9
JITTER_EDGES = 200

NOISE_BAND = (10e3, 1e9)
POST_AMPLIFIER_BAND = (10e6, 2e9)
JOBS = 4

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


class BenchError(Exception):
    pass


def figures(text):
    """Last value of each 'name = number' line of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def deck_body(path, parameters=None, replace=None):
    """A bench deck without its title, its includes made absolute and its .params set."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: deck is missing")
    parameters = dict(parameters or {})
    lines = []
    for line in path.read_text().splitlines()[1:]:
        include = INCLUDE.match(line)
        parameter = PARAMETER.match(line)
        if include:
            line = f".include {(path.parent / include.group(1)).resolve()}"
        elif parameter and parameter.group(1) in parameters:
            line = f".param {parameter.group(1)}={parameters.pop(parameter.group(1))}"
        lines.append(line)
    if parameters:
        raise BenchError(f"{path}: no .param line for {', '.join(parameters)}")
    body = "\n".join(lines) + "\n"
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{path}: '{old}' is not in the deck")
        body = body.replace(old, new)
    return body


def run_deck(folder, title, body, header=None, netlist=None):
    """Write and run one deck in its own folder, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes = "".join(f".include {path}\n" for path in (header, netlist) if path)
    (folder / "run.sp").write_text(f"{title}\n{includes}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*error\s*(:|on\b|in\b)", line, re.IGNORECASE) or "aborted" in line or "Transient op" in line]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit {result.returncode}"
        raise BenchError(f"{folder.name}: ngspice failed: {reason}")
    return log


def need(found, names, where):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


# block runs

def integrator_capacitance(folder, header, netlist):
    """The integrator's MIM capacitors as the netlist draws them, measured at 1 MHz."""
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt dcr .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError(f"{netlist}: no dcr subcircuit")
    capacitors = [line.split(None, 3) for line in block.group(0).splitlines()
                  if line.lower().startswith("xcint")]
    if not capacitors:
        raise BenchError(f"{netlist}: dcr has no xcint capacitors")
    lines = [f"x{number} top 0 {words[3]}" for number, words in enumerate(capacitors)]
    body = ("vac top 0 dc 0 ac 1\n" + "\n".join(lines) +
            "\n.control\nac lin 1 1e6 1e6\nlet cint = abs(i(vac))/(2*pi*1e6)\n"
            "print cint\n.endc\n.end\n")
    return need(figures(run_deck(folder, "integrator capacitance", body, header)), ["cint"], "cint")[0]


def _chain(folder, header, netlist):
    # the fit reads the chain's ac and dc sweeps only, so its two transients are left out
    body = deck_body(BENCHES / "chain.sp", replace={
        "tran 2p 64n 0 10p": "",
        "wrdata chain_small.dat decision v(clk)": "",
        "wrdata chain_large.dat decision v(clk)": ""})
    run_deck(folder, "chain from the photodiode to the decision", body, header, netlist)
    return {"chain_ac": measure.read_wrdata(folder / "chain_ac.dat", 2),
            "chain_dc": measure.read_wrdata(folder / "chain_dc.dat", 1)}


def _dcr_open(folder, header, netlist):
    # gm at the locked vctl is all that the model reads of the output sweeps, so 0.1 V steps serve
    body = deck_body(BENCHES / "dcr_open.sp", replace={"dc vhold 0.2 $vtop 10m": "dc vhold 0.2 $vtop 0.1"})
    found = figures(run_deck(folder, "dcr open loop", body, header, netlist))
    names = ["gm_ota_us", "rc_pole_mhz", "vctl_10p6_v", "vctl_42p5_v"]
    return dict(zip(names, need(found, names, "dcr_open")))


def _dcr_offset(folder, header, netlist):
    found = figures(run_deck(folder, "dcr offset", deck_body(BENCHES / "dcr_offset.sp"), header, netlist))
    return {"dcr_offset_mv": need(found, ["offset_mv"], "dcr_offset")[0]}


def _dcr_boost(folder, header, netlist):
    # the boost's currents at 0.3 V are all that the model reads, so a 1 uA step serves
    body = deck_body(BENCHES / "dcr_boost.sp", replace={"dc iin -40u 40u 0.1u": "dc iin -40u 40u 1u"})
    found = figures(run_deck(folder, "dcr slew boost", body, header, netlist))
    up, down = need(found, ["up_ua_at_300mv", "down_ua_at_300mv"], "dcr_boost")
    return {"up_ua": up, "down_ua": down}


def _dcr_floor(folder, header, netlist):
    found = figures(run_deck(folder, "dcr floor", deck_body(BENCHES / "dcr_floor.sp"), header, netlist))
    level, early = need(found, ["vctl_v", "vctl_100ns_v"], "dcr_floor")
    return {"floor_v": level, "floor_100ns_v": early}


def _d2s_skew(folder, header, netlist):
    # the delays barely move with a 1% error in the drive's scale, so both of its sweeps are coarser
    body = deck_body(BENCHES / "d2s_skew.sp", replace={
        "dc vscale 0 80 0.5": "dc vscale 0 80 2",
        "let drive_lo = drive_coarse - 0.5": "let drive_lo = drive_coarse - 2",
        "let drive_hi = drive_coarse + 0.5": "let drive_hi = drive_coarse + 2",
        "dc vscale $&drive_lo $&drive_hi 0.02": "dc vscale $&drive_lo $&drive_hi 0.1"})
    found = figures(run_deck(folder, "d2s skew", body, header, netlist))
    rise, fall, edge = need(found, ["rise_delay_ps", "fall_delay_ps", "fall_time_ps"], "d2s_skew")
    return {"rise_delay_ps": rise, "fall_delay_ps": fall, "fall_time_ps": edge}


def _d2s_offset(folder, header, netlist):
    # the coarse sweep's 0.1 uA step puts the decision within 0.05 uA, so the fine one spans 0.1 either side
    body = deck_body(BENCHES / "d2s_offset.sp", replace={
        "let low = coarse - 0.2": "let low = coarse - 0.1",
        "let high = coarse + 0.2": "let high = coarse + 0.1",
        "dc vdrive $&low $&high 0.001": "dc vdrive $&low $&high 0.002",
        # then a wide sweep for d2s's first stage, whose input range is the model's vcmp
        ".endc": "save v(diff) v(xdut.xp) v(xdut.xn)\ndc vdrive -100 100 1\n"
                 "let first = v(xdut.xp) - v(xdut.xn)\n"
                 "wrdata d2s_first.dat first\n"
                 "wrdata d2s_input.dat v(diff)\n.endc"})
    found = figures(run_deck(folder, "d2s offset", body, header, netlist))
    _, (first,) = measure.read_wrdata(folder / "d2s_first.dat", 1)
    _, (diff,) = measure.read_wrdata(folder / "d2s_input.dat", 1)
    return {"d2s_offset_mv": need(found, ["offset_mv"], "d2s_offset")[0], "d2s_first": (diff, first)}


def _cint(folder, header, netlist):
    return {"cint_f": integrator_capacitance(folder, header, netlist)}


def _tia_ac(iph):
    def run(folder, header, netlist):
        run_deck(folder, "receiver TIA", deck_body(BENCHES / "tia_ac.sp", {"iph": iph}), header, netlist)
        frequency, (magnitude,) = measure.read_wrdata(folder / "tia_ac.dat", 1)
        return {f"extracted_bw_mhz_{iph}": measure.transimpedance_figures(frequency, magnitude)["bw_mhz"]}
    return run


BLOCK_RUNS = {"dcr_open": _dcr_open, "chain": _chain, "d2s_skew": _d2s_skew, "d2s_offset": _d2s_offset,
              "dcr_boost": _dcr_boost, "dcr_floor": _dcr_floor, "dcr_offset": _dcr_offset,
              "cint": _cint, **{f"tia_ac_{iph}": _tia_ac(iph) for iph in IPH_AC}}


def noise_spectrum(folder, header, netlist):
    """The receiver's noise at pap - pan and its gain to there, from 10 kHz to past 5 GHz.

    The noise testbench stops at 1 GHz, and the seeded source needs its density up to the
    Nyquist frequency of its steps. .noise puts its points on 10 kHz times 10^(k/20), so
    the sweep is asked for up to 6 GHz to hold one past 5 GHz.
    """
    body = deck_body(BENCHES / "noise.sp", replace={
        "noise v(xdut.xcore.pap, xdut.xcore.pan) iph dec 20 10k 1g":
            "noise v(xdut.xcore.pap, xdut.xcore.pan) iph dec 20 10k 6g",
        "ac dec 20 10k 1g": "ac dec 20 10k 6g"})
    run_deck(folder, "receiver noise to 6 GHz", body, header, netlist)
    frequency, (output,) = measure.read_wrdata(Path(folder) / "noise.dat", 1)
    f_gain, (gain,) = measure.read_wrdata(Path(folder) / "gain.dat", 1)
    return frequency, output, log_interpolate(frequency, f_gain, gain)


def log_interpolate(f, f_known, known):
    if np.any(known <= 0) or f[0] < f_known[0] * (1 - 1e-6) or f[-1] > f_known[-1] * (1 + 1e-6):
        raise BenchError("gain does not cover the noise sweep, or is not positive")
    return np.exp(np.interp(np.log(f), np.log(f_known), np.log(known)))


def input_density(output, gain):
    """The input-referred density d(f) = onoise(f) / |Z(f)|."""
    if np.any(gain <= 0) or np.any(output < 0):
        raise BenchError("noise or gain is negative or zero")
    return output / gain


def receiver_jitter(folder, header, netlist, vdd, source):
    """Rising-edge jitter of the transistor receiver under the seeded noise source."""
    ratio = 10 ** (EXTINCTION_DB / 10)
    body = source + deck_body(BENCHES / "duty.sp", {"iph": JITTER_IPH, "extinction": f"{ratio:g}"}, replace={
        "tran 10p 700n 0 20p": f"tran 10p {JITTER_RECORD * 1e9:g}n 0 20p",
        "wrdata duty.dat v(clk) i(vdd) v(xdut.xcore.pap) v(xdut.xcore.pan)":
            "wrdata rx_jitter.dat v(clk) v(xdut.xcore.pap) v(xdut.xcore.pan)"})
    run_deck(folder, "receiver under seeded input noise", body, header, netlist)
    t, (clock, _, _) = measure.read_wrdata(Path(folder) / "rx_jitter.dat", 3)
    return jitter_of(t, clock, vdd)


def jitter_of(t, clock, vdd):
    edges = measure.crossings(t, clock, vdd / 2, rising=True)
    edges = edges[edges > JITTER_START]
    if edges.size < JITTER_EDGES:
        raise BenchError(f"{edges.size} rising edges after {JITTER_START * 1e9:g} ns, {JITTER_EDGES} needed")
    return measure.edge_jitter(edges[:JITTER_EDGES], PERIOD)


# fit

def fit_parameters(raw):
    """The model's parameters from the block runs, and the post-amplifier's fit error in percent.

    None comes from a closed-loop receiver figure.
    """
    frequency, (tia, chain) = raw["chain_ac"]
    z0, fn, q = fit.second_order(frequency, tia, top=1.5 * measure.first_fall(frequency, tia))

    current, (transfer,) = raw["chain_dc"]
    slope = measure.slope_at_zero(current, transfer)
    if slope <= 0:
        raise fit.FitError(f"chain transfer falls with the light (slope {slope:g} V/A)")
    vlim = fit.tanh_limit(current, transfer, slope)
    # the model applies the DC sweep's gain, so the shape is fitted with that gain held
    _, tau_pz, (tau_p1, tau_p2, tau_p3), worst = fit.post_amplifier(frequency, chain / tia, *POST_AMPLIFIER_BAND,
                                                                    dc_gain=slope / z0)

    ksink, vtsink = fit.sink_law(raw["vctl_10p6_v"], 10.6e-6, raw["vctl_42p5_v"], 42.5e-6)
    # the last lag is the last stage's own, one pole whose 10 to 90% time is clk's fall time
    tau_a, tau_r, tau_f = fit.comparator_lags(raw["rise_delay_ps"] * 1e-12, raw["fall_delay_ps"] * 1e-12,
                                              last_stage=raw["fall_time_ps"] * 1e-12 / math.log(9))
    # the decision's linear range is d2s's first stage's: L tanh(g x / L) reaches tanh(1) at x = L / g
    x, y = raw["d2s_first"]
    first_gain = measure.slope_at_zero(x, y)
    if first_gain <= 0:
        raise fit.FitError(f"d2s's first stage falls with its input (gain {first_gain:g})")
    vcmp = fit.tanh_limit(x, y, first_gain) / first_gain

    cint = raw["cint_f"]
    floor_current = cint * raw["floor_100ns_v"] / 80e-9
    if raw["floor_v"] <= 0 or floor_current <= 0:
        raise fit.FitError("floor run shows no floor")

    parameters = {
        "z0": z0, "fn": fn, "q": q,
        "gpa": slope / z0, "vlim": vlim,
        "tau_pz": tau_pz, "tau_p1": tau_p1, "tau_p2": tau_p2, "tau_p3": tau_p3,
        "frc": raw["rc_pole_mhz"] * 1e6,
        "gm": abs(raw["gm_ota_us"]) * 1e-6,
        "iup": abs(raw["up_ua"]) * 1e-6, "idn": abs(raw["down_ua"]) * 1e-6,
        # dcr_offset reads pan - pap at lock, which is u; d2s_offset reads pap - pan at the decision
        "vos_ota": raw["dcr_offset_mv"] * 1e-3,
        "vos_d2s": -raw["d2s_offset_mv"] * 1e-3,
        "cint": cint,
        "vfloor": raw["floor_v"], "gfloor": floor_current / raw["floor_v"],
        "ksink": ksink, "vtsink": vtsink,
        "vcmp": vcmp, "tau_a": tau_a, "tau_r": tau_r, "tau_f": tau_f,
    }
    return parameters, {"pa_fit_error_pct": worst}


# model runs

def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model rx shoal_rx {words}\n"


def light(power_uw, extinction_db):
    """Low and high photocurrent of the light at an average optical power."""
    return light_current(RESPONSIVITY * power_uw * 1e-6, extinction_db)


def amperes(text):
    """A photocurrent written as the decks write it (10.6u) in amperes."""
    return float(text.replace("u", "e-6"))


def light_current(average, extinction_db):
    ratio = 10 ** (extinction_db / 10)
    return 2 * average / (ratio + 1), 2 * average * ratio / (ratio + 1)


def input_noise(spectrum, record, seed=NOISE_SEED):
    """Seeded noise samples at NOISE_STEP over a record, shaped to the input-referred spectrum."""
    frequency, density = (np.asarray(values, dtype=float) for values in spectrum)
    return fit.shaped_noise(frequency, density, NOISE_STEP, int(round(record / NOISE_STEP)) + 1, seed)


def noise_source(samples):
    pairs = [f"{k * NOISE_STEP:.4e} {value:.4e}" for k, value in enumerate(samples)]
    lines = ["+ " + " ".join(pairs[k:k + 100]) for k in range(0, len(pairs), 100)]
    return "inoise vdd in pwl(\n" + "\n".join(lines) + ")\n"


def model_ac(folder, parameters, vdd, iph):
    body = (f"vdd vdd 0 {vdd}\niph vdd in dc {iph} ac 1\nnrx in clk vdd 0 rx\n" + model_card(parameters) +
            "cload clk 0 50f\n.control\n"
            f"pre_osdi {OSDI}\nset num_threads=1\nop\nac dec 50 100k 20g\n"
            "let zt = abs(v(nrx#ty))\nwrdata model_ac.dat zt\n.endc\n.end\n")
    run_deck(folder, "model ac", body)
    frequency, (magnitude,) = measure.read_wrdata(Path(folder) / "model_ac.dat", 1)
    return measure.transimpedance_figures(frequency, magnitude)["bw_mhz"]


def model_transfer(folder, parameters, vdd, iph, sweep):
    """|u| per ampere at in, the model's transfer to its decision node pa."""
    body = (f"vdd vdd 0 {vdd}\niph vdd in dc {iph} ac 1\nnrx in clk vdd 0 rx\n" + model_card(parameters) +
            "cload clk 0 50f\n.control\n"
            f"pre_osdi {OSDI}\nset num_threads=1\nop\nac {sweep}\n"
            "let transfer = abs(v(nrx#pa))\nwrdata model_transfer.dat transfer\n.endc\n.end\n")
    run_deck(folder, "model transfer to u", body)
    frequency, (magnitude,) = measure.read_wrdata(Path(folder) / "model_transfer.dat", 1)
    return frequency, magnitude


def open_loop(parameters):
    # a 1 F integrator holds vctl at its operating point at every frequency of an ac sweep,
    # which opens the loop as benches/chain.sp does with its parked sink
    return {**parameters, "cint": 1.0}


def model_transient(folder, parameters, vdd, low, high, samples, record=RECORD, window=WINDOW):
    """Duty (share of time high), per-cycle extremes and edge jitter of the model under light and noise."""
    body = (f"vdd vdd 0 {vdd}\n"
            f"iph vdd in pulse({low:.6g} {high:.6g} 0 {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})\n"
            + noise_source(samples) +
            "nrx in clk vdd 0 rx\n" + model_card(parameters) +
            "cload clk 0 50f\n.control\n"
            f"pre_osdi {OSDI}\nset num_threads=1\ntran 5p {record:.6g} 0 10p\n"
            "wrdata model_tran.dat v(clk) v(nrx#vctl) v(nrx#pa)\n.endc\n.end\n")
    run_deck(folder, "model transient", body)
    t, (clock, vctl, _) = measure.read_wrdata(Path(folder) / "model_tran.dat", 3)
    start, stop = window
    result = {"duty_pct": measure.high_fraction(t, clock, vdd / 2, start, stop),
              "vctl_v": float(np.interp(stop, t, vctl))}
    edges = [edge for edge in measure.crossings(t, clock, vdd / 2, True) if start <= edge <= stop]
    if len(edges) >= 10:
        per_cycle = measure.duty_figures(t, clock, vdd, start, stop)
        result.update(duty_min_pct=per_cycle["duty_min_pct"], duty_max_pct=per_cycle["duty_max_pct"],
                      jitter_ps=1e12 * measure.edge_jitter(np.array(edges), PERIOD))
    return result


def model_jitter(folder, parameters, vdd, samples):
    """Rising-edge jitter of the model under the light and record of the receiver's jitter run."""
    low, high = light_current(amperes(JITTER_IPH), EXTINCTION_DB)
    model_transient(folder, parameters, vdd, low, high, samples, record=JITTER_RECORD,
                    window=(JITTER_START, JITTER_RECORD))
    t, (clock, _, _) = measure.read_wrdata(Path(folder) / "model_tran.dat", 3)
    return jitter_of(t, clock, vdd)


def error_pct(model, transistors, name):
    if transistors <= 0 or model < 0:
        raise BenchError(f"{name}: model {model:g} against transistors {transistors:g}")
    return 100 * abs(model - transistors) / transistors


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def bench(folder, header, netlist, vdd, jobs=JOBS, jitter=False):
    """Every run of the model testbench at one corner: its figures, and the fit for parameters.json.

    With jitter, the transistor receiver and the model also run under the same seeded input noise.
    """
    folder = Path(folder)
    pool = ThreadPoolExecutor(jobs)
    try:
        # the transistor transient is the longest run, and it needs only the noise spectrum, so
        # the noise run goes first and that transient starts ahead of the block runs
        frequency, output, gain = noise_spectrum(folder / "blocks" / "noise", header, netlist)
        density = input_density(output, gain)
        if jitter:
            jitter_samples = input_noise((frequency, density), JITTER_RECORD)
            receiver_run = pool.submit(receiver_jitter, folder / "receiver_jitter", header, netlist, vdd,
                                       noise_source(jitter_samples))

        blocks = [pool.submit(run, folder / "blocks" / name, header, netlist) for name, run in BLOCK_RUNS.items()]
        raw = {}
        for future in blocks:
            raw.update(future.result())
        parameters, notes = fit_parameters(raw)

        iph = amperes(JITTER_IPH)
        bandwidths = {name: pool.submit(model_ac, folder / f"model_ac_{name}", parameters, vdd, amperes(name))
                      for name in IPH_AC}
        noise_ac = pool.submit(model_transfer, folder / "model_noise_ac", parameters, vdd, iph, "dec 20 10k 6g")
        chain_ac = pool.submit(model_transfer, folder / "model_chain_ac", open_loop(parameters), vdd, iph,
                               "dec 50 1e7 2e10")
        samples = input_noise((frequency, density), RECORD)
        duties = {power: pool.submit(model_transient, folder / f"model_{power:g}uw", parameters, vdd,
                                     *light(power, EXTINCTION_DB), samples) for power in POWERS_UW}
        if jitter:
            model_run = pool.submit(model_jitter, folder / "model_jitter", parameters, vdd, jitter_samples)

        values = {"z0_kohm": parameters["z0"] / 1e3, "fn_ghz": parameters["fn"] / 1e9, "q": parameters["q"],
                  **{f"{name}_ps": parameters[name] * 1e12 for name in ("tau_pz", "tau_p1", "tau_p2", "tau_p3")},
                  **notes,
                  "vos_ota_mv": parameters["vos_ota"] * 1e3, "vos_d2s_mv": parameters["vos_d2s"] * 1e3,
                  "input_noise_100mhz_pa": 1e12 * float(log_interpolate(np.array([100e6]), frequency, density)[0])}
        lines = [values]

        for name, future in bandwidths.items():
            extracted = raw[f"extracted_bw_mhz_{name}"]
            lines.append({"model_bw_mhz": future.result(), "extracted_bw_mhz": extracted,
                          "bw_error_pct": measure.bandwidth_error_pct(future.result(), extracted)})

        chain_f, (_, chain) = raw["chain_ac"]
        model_f, model_chain = chain_ac.result()
        model_bw, rx_bw = measure.first_fall(model_f, model_chain), measure.first_fall(chain_f, chain)
        lines.append({"model_chain_bw_mhz": model_bw / 1e6, "chain_bw_mhz": rx_bw / 1e6,
                      "chain_bw_error_pct": measure.bandwidth_error_pct(model_bw, rx_bw)})

        band = (frequency >= NOISE_BAND[0] * (1 - 1e-9)) & (frequency <= NOISE_BAND[1] * (1 + 1e-9))
        model_gain = log_interpolate(frequency[band], *noise_ac.result())
        rx_noise = measure.integrated_noise(frequency[band], output[band])
        model_noise = measure.integrated_noise(frequency[band], model_gain * density[band])
        lines.append({"model_noise_mv": 1e3 * model_noise, "rx_noise_mv": 1e3 * rx_noise,
                      "noise_error_pct": error_pct(model_noise, rx_noise, "noise")})

        for power, future in duties.items():
            result = future.result()
            label = f"{power:g}uw".replace(".", "p")
            lines.append({f"duty_{label}_pct": result["duty_pct"],
                          **{f"{name}_{label}": value for name, value in result.items() if name != "duty_pct"},
                          "duty_pct": result["duty_pct"]})

        if jitter:
            rx_jitter, jitter_model = receiver_run.result(), model_run.result()
            lines.append({"rx_jitter_ps": 1e12 * rx_jitter, "model_jitter_ps": 1e12 * jitter_model,
                          "jitter_error_pct": error_pct(jitter_model, rx_jitter, "jitter")})
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    record = {"parameters": parameters, "vdd": vdd,
              "noise": {"frequency_hz": frequency.tolist(), "density": density.tolist()}}
    return lines, record


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the receiver's model at one corner and run it")
    parser.add_argument("--jitter", action="store_true",
                        help="also run the transistor receiver and the model under the same seeded input noise")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        jobs = int(os.environ.get("MODEL_JOBS", JOBS))
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 1
    if jobs < 1:
        print(f"model: MODEL_JOBS is {jobs}, at least 1 needed", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing (make model)", file=sys.stderr)
        return 1

    try:
        lines, record = bench(folder, header, netlist, vdd, jobs, jitter=arguments.jitter)
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # the fit is written only once every run and check above has passed, so a sweep never reads a failed one
    (folder / "parameters.json").write_text(json.dumps(record, indent=1))
    for values in lines:
        print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
