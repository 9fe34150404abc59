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
    run_deck(folder, "TIA, pa1 and pa2 chain", deck_body(BENCHES / "model_chain.sp"), header, netlist)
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
    rise, fall = need(found, ["rise_delay_ps", "fall_delay_ps"], "d2s_skew")
    return {"rise_delay_ps": rise, "fall_delay_ps": fall}


def _d2s_offset(folder, header, netlist):
    # the coarse sweep's 0.1 uA step puts the decision within 0.05 uA, so the fine one spans 0.1 either side
    body = deck_body(BENCHES / "d2s_offset.sp", replace={
        "let low = coarse - 0.2": "let low = coarse - 0.1",
        "let high = coarse + 0.2": "let high = coarse + 0.1",
        "dc vdrive $&low $&high 0.001": "dc vdrive $&low $&high 0.002"})
    found = figures(run_deck(folder, "d2s offset", body, header, netlist))
    return {"d2s_offset_mv": need(found, ["offset_mv"], "d2s_offset")[0]}


def _noise(folder, header, netlist):
    run_deck(folder, "receiver noise", deck_body(BENCHES / "noise.sp"), header, netlist)
    f, (density,) = measure.read_wrdata(folder / "noise.dat", 1)
    f_gain, (gain,) = measure.read_wrdata(folder / "gain.dat", 1)
    return {"irn_a": measure.input_referred_noise(f, density, f_gain, gain), "noise_band_hz": float(f[-1] - f[0])}


def _cint(folder, header, netlist):
    return {"cint_f": integrator_capacitance(folder, header, netlist)}


def _tia_ac(iph):
    def run(folder, header, netlist):
        run_deck(folder, "receiver TIA", deck_body(BENCHES / "tia_ac.sp", {"iph": iph}), header, netlist)
        frequency, (magnitude,) = measure.read_wrdata(folder / "tia_ac.dat", 1)
        return {f"extracted_bw_mhz_{iph}": measure.transimpedance_figures(frequency, magnitude)["bw_mhz"]}
    return run


BLOCK_RUNS = {"dcr_open": _dcr_open, "chain": _chain, "d2s_skew": _d2s_skew, "d2s_offset": _d2s_offset,
              "dcr_boost": _dcr_boost, "dcr_floor": _dcr_floor, "dcr_offset": _dcr_offset, "noise": _noise,
              "cint": _cint, **{f"tia_ac_{iph}": _tia_ac(iph) for iph in IPH_AC}}


def block_runs(folder, header, netlist, workers=4):
    """Every block run at the corner, a few ngspice runs at a time, each on one thread."""
    folder = Path(folder)
    raw = {}
    with ThreadPoolExecutor(workers) as pool:
        runs = {name: pool.submit(run, folder / name, header, netlist) for name, run in BLOCK_RUNS.items()}
        for name, future in runs.items():
            raw.update(future.result())
    return raw


# fit

def fit_parameters(raw):
    """The model's parameters from the block runs; none comes from a closed-loop receiver figure."""
    frequency, (tia, chain) = raw["chain_ac"]
    z0, fn, q = fit.second_order(frequency, tia, top=1.5 * first_fall(frequency, tia))
    # pa2's loads and d2s's input give the chain a pole near 100 MHz, well below the TIA's,
    # so the chain over the TIA is fitted where the clock's first harmonics lie
    fpa = fit.single_pole(frequency, chain / tia, high=1e9)

    current, (transfer,) = raw["chain_dc"]
    slope = float(np.interp(0.0, current[1:-1], (transfer[2:] - transfer[:-2]) / (current[2:] - current[:-2])))
    if slope <= 0:
        raise fit.FitError(f"chain transfer falls with the light (slope {slope:g} V/A)")
    vlim = fit.tanh_limit(current, transfer, slope)

    ksink, vtsink = fit.sink_law(raw["vctl_10p6_v"], 10.6e-6, raw["vctl_42p5_v"], 42.5e-6)
    tau_a, tau_r, tau_f = fit.comparator_lags(raw["rise_delay_ps"] * 1e-12, raw["fall_delay_ps"] * 1e-12)

    cint = raw["cint_f"]
    floor_current = cint * raw["floor_100ns_v"] / 80e-9
    if raw["floor_v"] <= 0 or floor_current <= 0:
        raise fit.FitError("floor run shows no floor")

    return {
        "z0": z0, "fn": fn, "q": q,
        "gpa": slope / z0, "vlim": vlim, "fpa": fpa,
        "frc": raw["rc_pole_mhz"] * 1e6,
        "gm": abs(raw["gm_ota_us"]) * 1e-6,
        "iup": abs(raw["up_ua"]) * 1e-6, "idn": abs(raw["down_ua"]) * 1e-6,
        # dcr_offset reads pan - pap at lock, which is u; d2s_offset reads pap - pan at the decision
        "vos_ota": raw["dcr_offset_mv"] * 1e-3,
        "vos_d2s": -raw["d2s_offset_mv"] * 1e-3,
        "cint": cint,
        "vfloor": raw["floor_v"], "gfloor": floor_current / raw["floor_v"],
        "ksink": ksink, "vtsink": vtsink,
        "tau_a": tau_a, "tau_r": tau_r, "tau_f": tau_f,
    }


# model runs

def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model rx shoal_rx {words}\n"


def light(power_uw, extinction_db):
    """Low and high photocurrent of the light at an average optical power."""
    average = RESPONSIVITY * power_uw * 1e-6
    ratio = 10 ** (extinction_db / 10)
    return 2 * average / (ratio + 1), 2 * average * ratio / (ratio + 1)


def noise_source(density, record, seed):
    count = int(record / NOISE_STEP) + 1
    samples = fit.noise_samples(density, NOISE_STEP, count, seed)
    pairs = [f"{k * NOISE_STEP:.4e} {value:.4e}" for k, value in enumerate(samples)]
    lines = ["+ " + " ".join(pairs[k:k + 100]) for k in range(0, len(pairs), 100)]
    return "inoise vdd in pwl(\n" + "\n".join(lines) + ")\n"


def first_fall(frequency, magnitude, ratio=1 / math.sqrt(2)):
    """First frequency at which the magnitude falls below ratio times its first point, by log interpolation."""
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < ratio)[0]
    if below.size == 0 or below[0] == 0:
        raise fit.FitError("the sweep does not hold the -3 dB point")
    k = below[0]
    fa, fb = math.log10(frequency[k - 1]), math.log10(frequency[k])
    ra, rb = relative[k - 1], relative[k]
    return 10 ** (fa + (ratio - ra) * (fb - fa) / (rb - ra))


def model_ac(folder, parameters, vdd, iph):
    body = (f"vdd vdd 0 {vdd}\niph vdd in dc {iph} ac 1\nnrx in clk vdd 0 rx\n" + model_card(parameters) +
            "cload clk 0 50f\n.control\n"
            f"pre_osdi {OSDI}\nset num_threads=1\nop\nac dec 50 100k 20g\n"
            "let zt = abs(v(nrx#ty))\nwrdata model_ac.dat zt\n.endc\n.end\n")
    run_deck(folder, "model ac", body)
    frequency, (magnitude,) = measure.read_wrdata(Path(folder) / "model_ac.dat", 1)
    return measure.transimpedance_figures(frequency, magnitude)["bw_mhz"]


def model_transient(folder, parameters, vdd, power_uw, extinction_db, density, record=RECORD,
                    window=WINDOW, seed=NOISE_SEED):
    """Duty (share of time high), per-cycle extremes and edge jitter of the model under light."""
    low, high = light(power_uw, extinction_db)
    body = (f"vdd vdd 0 {vdd}\n"
            f"iph vdd in pulse({low:.6g} {high:.6g} 0 {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})\n"
            + noise_source(density, record, seed) +
            "nrx in clk vdd 0 rx\n" + model_card(parameters) +
            "cload clk 0 50f\n.control\n"
            f"pre_osdi {OSDI}\nset num_threads=1\ntran 5p {record:.6g} 0 10p\n"
            "wrdata model_tran.dat v(clk) v(nrx#vctl)\n.endc\n.end\n")
    run_deck(folder, "model transient", body)
    t, (clock, vctl) = measure.read_wrdata(Path(folder) / "model_tran.dat", 2)
    start, stop = window
    result = {"duty_pct": fit.high_fraction(t, clock, vdd / 2, start, stop),
              "vctl_v": float(np.interp(stop, t, vctl))}
    edges = [edge for edge in measure.crossings(t, clock, vdd / 2, True) if start <= edge <= stop]
    if len(edges) >= 10:
        per_cycle = measure.duty_figures(t, clock, vdd, start, stop)
        result.update(duty_min_pct=per_cycle["duty_min_pct"], duty_max_pct=per_cycle["duty_max_pct"],
                      jitter_ps=1e12 * fit.edge_jitter(np.array(edges), PERIOD))
    return result


def noise_density(raw):
    """White input density that gives the noise testbench's input-referred rms over its band."""
    return raw["irn_a"] / math.sqrt(raw["noise_band_hz"])


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the receiver's model at one corner and run it")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing (make model)", file=sys.stderr)
        return 1

    try:
        raw = block_runs(folder / "blocks", header, netlist)
        parameters = fit_parameters(raw)
        density = noise_density(raw)
        (folder / "parameters.json").write_text(json.dumps(
            {"parameters": parameters, "noise_density": density, "vdd": vdd}, indent=1))
        print_figures({"noise_density_pa": density * 1e12, "z0_kohm": parameters["z0"] / 1e3,
                       "fn_ghz": parameters["fn"] / 1e9, "q": parameters["q"],
                       "vos_ota_mv": parameters["vos_ota"] * 1e3, "vos_d2s_mv": parameters["vos_d2s"] * 1e3})

        for iph in IPH_AC:
            bandwidth = model_ac(folder / f"model_ac_{iph}", parameters, vdd, iph.replace("u", "e-6"))
            extracted = raw[f"extracted_bw_mhz_{iph}"]
            print_figures({"model_bw_mhz": bandwidth, "extracted_bw_mhz": extracted,
                           "bw_error_pct": measure.bandwidth_error_pct(bandwidth, extracted)})

        duties = []
        for power in POWERS_UW:
            result = model_transient(folder / f"model_{power:g}uw", parameters, vdd, power, EXTINCTION_DB, density)
            duties.append(result["duty_pct"])
            print_figures({f"duty_{power:g}uw_pct".replace(".", "p"): result["duty_pct"],
                           **{f"{name}_{power:g}uw".replace(".", "p"): value for name, value in result.items()
                              if name != "duty_pct"}})
        print_figures({"duty_pct": float(np.mean(duties))})
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
