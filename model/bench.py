"""Model bench: block runs at one corner, fits, the linear range and the gain error."""

import argparse
import cmath
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure
from model import equations as eq
from model import noise
from model.spice import (ModelError, Run, echoed, element_value, mismatch_header, prepare,
                         read_table)

F_RF = 135e6
F_LO = 140e6
F_IF = F_LO - F_RF
HARMONICS = (1, 3, 5, 7)
BAND = (4.5e6, 5.5e6)
WIDE = (0.5e6, 50e6)
RF_STEP = 0.02  # V, either side of zero for the switching sweep
# The follower's one-pole fit spans the 135 MHz band only. Fitted out to
# 1.5 GHz, where the response is no longer one pole, it missed the gain at
# 135 MHz by 0.08 dB. It starts at 10 MHz, a decade and more above the
# corner of the input coupling (0.5 to 0.9 MHz), which costs 0.02 dB there.
FOLLOWER_SPAN = (10e6, 500e6)
LOFT_PERIODS = 4
SMALL_SIGNAL_DBV = -60.0
# The stepped run drives the probe from 50 ohm through the follower pair and
# holds each level for 41 RF periods, so that the IF has settled for 104 ns
# before the IF window at the end of the level. The first level is small
# signal, and the others climb by STEP_DB from JUMP_DBV through compression.
HOLD = 41 / F_RF
FIRST_DBV = -36.0
JUMP_DBV = -20.0
STEP_DB = 3.0
LEVELS = 5
# The compression of the stepped run moves with the time step. At ff_hot and
# -18 dBV the gain fell 1.00 dB at 10 ps, 1.09 dB at 20 ps, 1.33 dB at 50 ps
# and 1.80 dB at 100 ps, so the run keeps the p1db bench's 20 ps.
STEPS_TSTEP = "20p"
FIT_DEPTH_DB = 2.0  # the compression fit runs to the first step past this
# The offsets run draws the kit's mismatch on seeds 1 to 20. The worst figure
# is for a set of 100 samples, as many as the loft bench's mismatch run.
OFFSET_SEEDS = tuple(range(1, 21))
WORST_OF = 100
FIXTURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "bench", "fixture.spice")


# LO AND IDLE LEVELS

def lo_levels(folder, periods=2, points=256):
    """LO at the quad gates over its last period, and the idle levels of the chain."""
    table = read_table(os.path.join(folder, "lo.dat"), ["time", "lop", "lon", "rfp", "rfn", "v(ifout)"])
    time = table["time"]
    period = 1 / F_LO
    stop = time[-1]
    if stop < (periods + 2) * period:
        raise ModelError("the LO run is too short to settle")
    grid = [stop - (k + 1) * period + np.arange(points) * period / points
            for k in range(periods)]
    waves = [np.interp(g, time, table["lop"] - table["lon"]) for g in grid]
    if np.abs(waves[0] - waves[1]).max() > 5e-3:
        raise ModelError("the LO at the quad gates has not settled to one period")
    last = time >= stop - period
    lop = table["lop"][last]
    lon = table["lon"][last]
    return {
        "lo_wave": waves[0],
        "lo_high": float(max(lop.max(), lon.max())),
        "lo_low": float(min(lop.min(), lon.min())),
        "lo_mean": float(np.mean((lop + lon) / 2)),
        "lo_peak": float((waves[0].max() - waves[0].min()) / 2),
        "lo_fundamental": eq.fundamental(waves[0]),
        "rf_cm": float(np.mean((table["rfp"][last] + table["rfn"][last]) / 2)),
        "lo_at_ifout": measure.tone(time, table["v(ifout)"], F_LO, stop - LOFT_PERIODS * period,
                                    stop),
    }


# FOLLOWER

def follower(folder):
    ac = read_table(os.path.join(folder, "follower_ac.dat"), ["frequency", "gain_re", "gain_im"])
    span = (ac["frequency"] >= FOLLOWER_SPAN[0]) & (ac["frequency"] <= FOLLOWER_SPAN[1])
    response = ac["gain_re"][span] + 1j * ac["gain_im"][span]
    gain, pole, miss = eq.fit_one_pole(ac["frequency"][span], response)
    dc = read_table(os.path.join(folder, "follower_dc.dat"), ["gate", "rf"])
    c1, c3 = eq.fit_cubic(dc["gate"], dc["rf"], 0.0, 0.3)
    return {"follower_dc_gain": abs(gain), "follower_pole": pole, "follower_fit_db": miss,
            "follower_gain": float(abs(eq.one_pole(F_RF, gain, pole))),
            "follower_c1": c1, "follower_c3": c3}


# MIXER CORE AND DRIVER

def mixer(folder, log):
    """Rest level, load, IF pole and driver from the mixer core with the driver on OUTP."""
    outp_rest = echoed(log, "outp_rest")

    # RF to OUTP and IFOUT, LOP high
    ac = read_table(os.path.join(folder, "mixer_ac.dat"),
                    ["frequency", "outp_re", "outp_im", "ifout_re", "ifout_im"])
    span = ac["frequency"] <= 100e6
    frequency = ac["frequency"][span]
    at_outp = ac["outp_re"][span] + 1j * ac["outp_im"][span]
    at_ifout = ac["ifout_re"][span] + 1j * ac["ifout_im"][span]
    load_gain, if_pole, load_miss = eq.fit_one_pole(frequency, at_outp)
    driver_gain, driver_pole, driver_miss = eq.fit_one_pole(frequency, at_ifout / at_outp)

    # LO to IFOUT at the crossing
    lo = read_table(os.path.join(folder, "mixer_lo.dat"),
                    ["frequency", "lo_ifout_re", "lo_ifout_im", "lo_gate_re", "lo_gate_im"], rows=1)
    transfer = complex(lo["lo_ifout_re"][0], lo["lo_ifout_im"][0]) / \
        complex(lo["lo_gate_re"][0], lo["lo_gate_im"][0])

    return {"outp_rest": outp_rest, "load_gain": abs(load_gain), "if_pole": if_pole,
            "load_fit_db": load_miss,
            "if_pole_factor": float(abs(eq.one_pole(F_IF, 1.0, if_pole))),
            "driver_dc_gain": abs(driver_gain), "driver_pole": driver_pole,
            "driver_fit_db": driver_miss,
            "driver_gain": float(abs(eq.one_pole(F_IF, driver_gain, driver_pole))),
            "lo_transfer": abs(transfer), "lo_transfer_phase": cmath.phase(transfer)}


def lo_admittance_levels():
    return np.round(np.arange(-0.6, 0.6001, 0.04), 3)


def admittance_lines():
    lines = []
    for index, level in enumerate(lo_admittance_levels()):
        lines += [f"alter vlo dc = {level:g}", f"ac lin 1 {F_IF:g} {F_IF:g}",
                  "let y_re = real(-i(vfixp))", "let y_im = imag(-i(vfixp))",
                  f"wrdata admittance.{index:02d}.dat y_re y_im"]
    return "\n".join(lines)


def pair(folder, levels):
    """Transconductance, compression and switching from the current into the held OUTP."""
    sweeps = {name: read_table(os.path.join(folder, f"pair_{name}.dat"), [column, "iout"], rows=5)
              for name, column in (("vd_a", "v(vd)"), ("vd_b", "v(vd)"),
                                   ("vlo_p", "v(vlo)"), ("vlo_n", "v(vlo)"))}
    vd = sweeps["vd_a"]["v(vd)"]
    vlo = sweeps["vlo_p"]["v(vlo)"]
    if np.any(sweeps["vd_b"]["v(vd)"] != vd) or np.any(sweeps["vlo_n"]["v(vlo)"] != vlo):
        raise ModelError("the paired sweeps differ")

    # transconductance of the commutated current at the LO peaks
    slope = eq.central_slope(vd, (sweeps["vd_a"]["iout"] - sweeps["vd_b"]["iout"]) / 2)

    # steered share against the LO
    small_signal = (sweeps["vlo_p"]["iout"] - sweeps["vlo_n"]["iout"]) / (2 * RF_STEP)
    peak = levels["lo_peak"]
    if peak > vlo.max() or -peak < vlo.min():
        raise ModelError(f"LO peak {peak:.3f} V lies outside the LO sweep")
    full = (np.interp(peak, vlo, small_signal) - np.interp(-peak, vlo, small_signal)) / 2
    inside = np.abs(vlo) <= peak
    knee, cubic, switch_offset, switch_residual = eq.fit_switching(vlo[inside],
                                                                   small_signal[inside] / full)
    if switch_residual > 0.05:
        raise ModelError(f"switching fit misses by {switch_residual:.3f}")
    steering = eq.switching_function(levels["lo_wave"], knee, cubic, switch_offset)

    # transconductance at RF, LOP high
    ac = read_table(os.path.join(folder, "pair_ac.dat"), ["frequency", "gm_re", "gm_im"])
    gm_low, gm_pole, gm_miss = eq.fit_one_pole(ac["frequency"], ac["gm_re"] + 1j * ac["gm_im"])

    # output admittance over the LO period
    admittance_levels = lo_admittance_levels()
    values = []
    for index in range(len(admittance_levels)):
        table = read_table(os.path.join(folder, f"admittance.{index:02d}.dat"),
                           ["frequency", "y_re", "y_im"], rows=1)
        if abs(table["frequency"][0] - F_IF) > 1:
            raise ModelError(f"admittance.{index:02d}.dat is not at the IF")
        values.append(complex(table["y_re"][0], table["y_im"][0]))
    admittance = eq.mean_admittance(admittance_levels, values, levels["lo_wave"])

    return {"pair_gm": abs(slope), "pair_pole": gm_pole, "pair_fit_db": gm_miss,
            "pair_rf_factor": float(abs(eq.one_pole(F_RF, 1.0, gm_pole))),
            "output_impedance": abs(1 / admittance),
            "load_kohm_avg": 1 / admittance.real / 1e3,
            "if_pole_avg": F_IF * admittance.real / admittance.imag,
            "switch_knee": knee, "switch_cubic": cubic, "switch_offset": switch_offset,
            "switching_gain": eq.switching_gain(steering)}


def steps(folder):
    """Compression of the mixer core and driver from the stepped run, IFOUT over the RF
    that the follower pair delivers to the gates, and the run's own 1 dB point."""
    table = read_table(os.path.join(folder, "steps.dat"), ["time", "v(probe)", "rf", "v(ifout)"])
    time = table["time"]
    probes, peaks, gains = [], [], []
    for level in range(LEVELS):
        stop = (level + 1) * HOLD
        start = stop - measure.IF_WINDOW
        probe = measure.tone(time, table["v(probe)"], F_RF, start, stop)
        rf = measure.tone(time, table["rf"], F_RF, start, stop)
        probes.append(probe)
        peaks.append(rf)
        gains.append(measure.tone_detrended(time, table["v(ifout)"], F_IF, start, stop) / rf)
    peaks = np.array(peaks)
    relative = np.array(gains) / gains[0]

    # soft clip out to the fit depth
    beyond = np.nonzero(relative < 10 ** (-FIT_DEPTH_DB / 20))[0]
    used = slice(0, beyond[0] + 1) if len(beyond) else slice(0, len(relative))
    limit, sharpness, expansion, miss = eq.fit_compression(peaks[used], relative[used])
    if miss > 0.2:
        raise ModelError(f"compression fit misses by {miss:.2f} dB")

    # the run's own compression point, probe to IFOUT
    # A run that never falls 1 dB gives its top level, a bound from below.
    levels = [measure.dbv(probe) for probe in probes]
    overall = [measure.db(gain * rf / probe) for gain, rf, probe in zip(gains, peaks, probes)]
    capped = min(overall[1:]) > overall[0] - 1.0
    own = levels[-1] if capped else measure.compression(levels, overall, small_count=1)

    return {"core_limit": limit, "core_sharpness": sharpness, "core_expansion": expansion,
            "core_fit_db": miss, "core_step_gain": gains[0], "steps_top_v": float(peaks[-1]),
            "steps_ip1db_dbv": float(own), "steps_capped": bool(capped)}


# LO FEEDTHROUGH

def phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of one frequency over whole periods, A exp(j phi) for
    A cos(2 pi f t + phi)."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelError(f"{frequency:g} Hz has {cycles:g} periods in the window")
    t, v = measure.clip(time, value, start, stop)
    turn = np.exp(-2j * math.pi * frequency * t)
    return complex(np.trapezoid(v * turn, t) * 2 / (stop - start))


def lo_currents(folder):
    """LO phasors of the IP's currents in VDD and GNDL and of the LO at the quad gates,
    over the last whole LO periods of the run on ideal connections."""
    table = read_table(os.path.join(folder, "supply.dat"),
                       ["time", "lop", "lon", "supply", "ground"])
    time = table["time"]
    stop = math.floor(time[-1] * F_LO + 1e-6) / F_LO
    start = stop - LOFT_PERIODS / F_LO
    if start < time[0] + 2 / F_LO:
        raise ModelError("the supply run is too short to settle")
    return {name: phasor(time, wave, F_LO, start, stop)
            for name, wave in (("supply", table["supply"]), ("ground", table["ground"]),
                               ("gate", table["lop"] - table["lon"]))}


def coupling(folder, path):
    """Transfer of one path to IFOUT at the LO, the mean of its two held LO states."""
    values = []
    for state in ("a", "b"):
        table = read_table(os.path.join(folder, f"coupling_{path}_{state}.dat"),
                           ["frequency", "h_re", "h_im"], rows=1)
        if abs(table["frequency"][0] - F_LO) > 1:
            raise ModelError(f"coupling_{path}_{state}.dat is not at the LO")
        values.append(complex(table["h_re"][0], table["h_im"][0]))
    return eq.lo_state_mean(*values)


def offset_sample(folder, seed):
    """Follower offset, imbalance, transconductance and LO sweep of one mismatch sample."""
    name = f"offsets.{seed:02d}"
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise ModelError(f"missing log {path}")
    with open(path) as handle:
        text = handle.read()
    found = {key: echoed(text, key) for key in
             ("follower_offset", "iout_high", "iout_low", "iout_high_step", "iout_low_step")}
    imbalance = (found["iout_high"] - found["iout_low"]) / 2
    stepped = (found["iout_high_step"] - found["iout_low_step"]) / 2
    sweep = read_table(os.path.join(folder, f"{name}.dat"), ["v(vlo)", "iout"], rows=5)
    return {"follower_offset": found["follower_offset"], "imbalance": imbalance,
            "gm": (stepped - imbalance) / RF_STEP, "vlo": sweep["v(vlo)"], "iout": sweep["iout"]}


def feedthrough(folder, levels, parameters):
    """Nominal LO at IFOUT from the quad and the wire bounce, and its spread over mismatch."""
    p = parameters

    # quad and wire bounce
    currents = lo_currents(folder)
    quad = p["lo_transfer"] * cmath.exp(1j * p["lo_transfer_phase"]) * currents["gate"]
    ground_wire = eq.wire_impedance(F_LO, element_value(FIXTURE, "rgndl"),
                                    element_value(FIXTURE, "lgndl"))
    supply_wire = eq.wire_impedance(F_LO, element_value(FIXTURE, "rvdd"),
                                    element_value(FIXTURE, "lvdd"))
    bounce = eq.bounce_at_ifout(currents["ground"], ground_wire, coupling(folder, "ground"),
                                currents["supply"], supply_wire, coupling(folder, "supply"))
    nominal = quad + bounce

    # offsets over mismatch
    samples = [offset_sample(folder, seed) for seed in OFFSET_SEEDS]
    follower = eq.rms_about_zero([s["follower_offset"] for s in samples])
    pair_offset = eq.rms_about_zero([eq.pair_offset(s["imbalance"], s["gm"], s["follower_offset"])
                                     for s in samples])
    imbalance = eq.offset_current_sigma(follower, pair_offset, p["pair_gm"])
    steering = eq.switching_function(levels["lo_wave"], p["switch_knee"], p["switch_cubic"],
                                     p["switch_offset"])
    transimpedance = abs(coupling(folder, "outputs"))
    spread = eq.lo_from_imbalance(imbalance, steering, transimpedance)

    # static current against dI s(t)
    wave = levels["lo_wave"]
    if any(wave.min() < s["vlo"].min() or wave.max() > s["vlo"].max() for s in samples):
        raise ModelError("the LO swing runs outside the offsets run's LO sweep")
    static = [eq.fundamental(np.interp(wave, s["vlo"], s["iout"])) for s in samples]
    first = [eq.commutated_at_lo(s["imbalance"], steering) for s in samples]

    return {
        "loft_nominal_dbv": eq.dbv(abs(nominal)),
        "loft_bounce_dbv": eq.dbv(abs(bounce)),
        "loft_rms_dbv": eq.dbv(eq.rms_over_mismatch(abs(nominal), spread)),
        "loft_worst_dbv": eq.dbv(eq.worst_over_mismatch(abs(nominal), spread, WORST_OF)),
        "ground_current_ua": abs(currents["ground"]) * 1e6,
        "supply_current_ua": abs(currents["supply"]) * 1e6,
        "follower_offset_mv": follower * 1e3,
        "pair_offset_mv": pair_offset * 1e3,
        "offset_current_ua": imbalance * 1e6,
        "loft_transimpedance_ohm": transimpedance,
        "quad_offset_db": eq.db(eq.rms_about_zero(static) / eq.rms_about_zero(first)),
    }


# BENCH

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    found = {name: os.environ[name] for name in names}
    for name in names[:3]:
        found[name] = os.path.abspath(found[name])
    return found


def simulate(folder, env):
    """Every block run at this corner.

    The chain, stepped and supply runs take one lane, one after the other,
    beside the runs that depend on each other, so that no more than two
    ngspice run at once.
    """
    vdd = float(env["SIGNOFF_VDD"])
    prepare(folder)
    common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
              "ROOT": os.getcwd(), "F_LO": F_LO, "F_RF": F_RF}

    beside = ThreadPoolExecutor(max_workers=1)
    lane = [beside.submit(finished, folder, "chain", common),
            beside.submit(finished, folder, "steps",
                          {**common, "HOLD": f"{HOLD:.6e}", "FIRST_DBV": FIRST_DBV,
                           "JUMP_DBV": JUMP_DBV, "STEP_DB": STEP_DB, "TSTEP": STEPS_TSTEP,
                           "STOP": f"{LEVELS * HOLD + 1e-9:.6e}"}),
            beside.submit(finished, folder, "supply", common)]
    try:
        dependent_runs(folder, env, common, vdd)
    except BaseException:
        beside.shutdown(wait=True, cancel_futures=True)
        raise
    beside.shutdown(wait=True)
    for run in lane:
        run.result()


def finished(folder, name, values):
    return Run(folder, name, values).wait()


def dependent_runs(folder, env, common, vdd):
    Run(folder, "lo", common).wait()
    levels = lo_levels(folder)

    drops = {"LO_MEAN_DROP": f"{vdd - levels['lo_mean']:.4f}"}
    Run(folder, "follower", {**common, **drops}).wait()
    drive = {"RF_CM": f"{levels['rf_cm']:.4f}", "LO_MEAN_OFFSET": f"{levels['lo_mean'] - vdd:.4f}",
             "LO_SWING": f"{levels['lo_peak']:.4f}", "RF_STEP": RF_STEP}
    mixer_log = Run(folder, "mixer", {**common, **drive}).wait()
    rest = echoed(mixer_log, "outp_rest")
    Run(folder, "pair", {**common, **drive, "OUT_REST": f"{rest:.4f}",
                         "ADMITTANCE_RUNS": admittance_lines()}).wait()
    Run(folder, "coupling", {**common, **drive}).wait()

    # MISMATCH SAMPLES
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    bias_held = {"OUT_REST": f"{rest:.4f}", "VBN_REST": f"{echoed(mixer_log, 'vbn_rest'):.5f}",
                 "VBP_DROP": f"{echoed(mixer_log, 'vbp_drop'):.5f}"}
    for seed in OFFSET_SEEDS:
        name = f"offsets.{seed:02d}"
        sample_header = os.path.join(folder, f"{name}.header.spice")
        with open(sample_header, "w") as handle:
            handle.write(mismatch_header(header, seed))
        Run(folder, name, {**common, **drive, **bias_held, "SAMPLE_HEADER": sample_header,
                           "SAMPLE": f"{seed:02d}"}, template="offsets").wait()

    held = noise.held_drops(max(vdd - levels["lo_high"], 0.0), vdd - levels["lo_low"])
    shape_frequencies = noise.sideband_frequencies(F_LO, F_IF, HARMONICS)
    Run(folder, "noise", {**common, "NOISE_RUNS": noise.control_lines(
        BAND, WIDE, shape_frequencies, held)}).wait()


def evaluate(folder, netlist):
    """Fits and figures from the files of a finished run folder."""
    levels = lo_levels(folder)
    with open(os.path.join(folder, "mixer.log")) as handle:
        parameters = {**follower(folder), **mixer(folder, handle.read())}
    parameters.update(pair(folder, levels))
    parameters.update(steps(folder))
    estimate = noise.estimate(folder, netlist, F_LO, F_IF, HARMONICS)
    chain = measure.chain(folder, 400e-9, 1, F_RF, F_LO)

    gain = eq.conversion_gain(parameters)
    model_at_chain = eq.db(eq.if_amplitude(eq.peak_of(chain["probe_dbv"]), parameters)
                           / eq.peak_of(chain["probe_dbv"]))
    ip1db, ip1db_capped = eq.compression_point(parameters, SMALL_SIGNAL_DBV)
    bottom, top, span, top_capped = eq.linear_range(parameters, estimate["noise_rms"])
    loft = feedthrough(folder, levels, parameters)

    figures = {
        "linear_range_db": span,
        "gain_error_db": abs(model_at_chain - chain["gain_db"]),
        "model_gain_db": model_at_chain,
        "chain_gain_db": chain["gain_db"],
        "chain_probe_dbv": chain["probe_dbv"],
        "range_bottom_dbv": bottom,
        "range_top_dbv": top,
        "ip1db_dbv": ip1db,
        "steps_ip1db_dbv": parameters["steps_ip1db_dbv"],
        "top_at_last_step": float(top_capped or ip1db_capped or parameters["steps_capped"]),
        "noise_uv": estimate["noise_rms"] * 1e6,
        "held_noise_uv": estimate["held_rms"] * 1e6,
        "folded_noise_uv": estimate["folded_rms"] * 1e6,
        "direct_noise_uv": estimate["direct_rms"] * 1e6,
        "input_density_nv": eq.input_density(estimate["density_at_if"], gain) * 1e9,
        "filter_noise_uv": estimate["filter_rms"] * 1e6,
        "poly_noise_uv": estimate["poly_rms"] * 1e6,
        "follower_gain_db": eq.db(parameters["follower_gain"]),
        "follower_pole_mhz": parameters["follower_pole"] / 1e6,
        "pair_gm_ms": parameters["pair_gm"] * 1e3,
        "pair_rf_factor_db": eq.db(parameters["pair_rf_factor"]),
        "load_kohm": parameters["load_kohm_avg"],
        "output_if_pole_mhz": parameters["if_pole_avg"] / 1e6,
        "core_limit_v": parameters["core_limit"],
        "core_gain_db": eq.db(eq.core_gain(parameters)),
        "core_step_gain_db": eq.db(parameters["core_step_gain"]),
        "switching_gain": parameters["switching_gain"],
        "if_pole_mhz": parameters["if_pole"] / 1e6,
        "driver_gain_db": eq.db(parameters["driver_gain"]),
        "driver_pole_mhz": parameters["driver_pole"] / 1e6,
        "loft_dbv": eq.dbv(levels["lo_at_ifout"]),
        "loft_quad_dbv": eq.lo_feedthrough(parameters["lo_transfer"], levels["lo_fundamental"]),
        **loft,
        "lo_peak_v": levels["lo_peak"],
    }
    return parameters, figures, estimate


def run(args):
    env = environment()
    folder = env["SIGNOFF_DIR"]
    if not args.evaluate_only:
        simulate(folder, env)
    parameters, figures, estimate = evaluate(folder, env["SIGNOFF_NETLIST"])

    for rank, (name, share) in enumerate(estimate["top"], 1):
        print(f"contributor {rank}: {name} {100 * share:.1f}%")
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"parameters": parameters, "figures": figures,
                   "contributors": estimate["top"]}, handle, indent=1)
    noise.write_csv(os.path.join(folder, "noise_estimate.csv"), estimate["wide"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--evaluate-only", action="store_true",
                        help="read the files of a finished run in SIGNOFF_DIR again, run nothing")
    run(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, eq.FitError, measure.MeasureError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
