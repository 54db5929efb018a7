#!/usr/bin/env python3
"""Model bench: block runs, fit of the Verilog-A model, and the model against the whole macro at 0 dBm."""
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import harmonics, read_wrdata, to_dbm  # noqa: E402
from tools.ngspice import run, write_spiceinit  # noqa: E402

F_IN = 19.625e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
PERIODS = 16
# 0 dBm available from 50 ohm
REFERENCE_AMPLITUDE = 0.6325
# The judged drive, 0 dBm, is not among the fit drives: the model interpolates to it.
FIT_DRIVES_DBM = [-10, -7, -4, -2, -1, 1, 3, 6]
# The RF block alone settles thermally within 2 ns at typical, and its bias nodes, fed through the
# bias blocks' output resistance, within 0.1 dB of 4f0 by 3 ns at slow_hot.
FIT_STOP = 4e-9
REFERENCE_STOP = 8e-9
MODEL_STOP = 4e-9
BIAS_NODES = ["vb_ce", "vb_cas", "vb_cb", "vtune", "vb_buf", "vb_bcas"]
FIT_PROBES = ["v(src)", "v(rf_in)", "v(xrf.mid)", "v(xrf.e4)", "v(xrf.e5)", "v(xrf.quad)", "v(rf_out)"]
# tank bands: 2f0 and 4f0 over the input band of 19 to 20.25 GHz, with a margin
BANDS = {"mid": (36e9, 43e9), "quad": (72e9, 86e9)}
# wake-up drive of the bias settling run: bias_en and fast_charge at 1 ns, fast charge ends
# 12.5 ns after enable, as the sequencer's budget has it
T_WAKE = 1e-9
T_CHARGE = 12.5e-9
SETTLE_STOP = 25e-9
UNWANTED = (1, 2, 3, 5)
# the buffer's largest drive over its saturation voltage, and its ceiling over the strongest 4f0
CEILING_DRIVE = 10 ** 1.3
CEILING_MARGIN = 1.02



class FitError(RuntimeError):
    """A run or fit that cannot give the model's parameters."""


def drive_amplitude(dbm):
    return REFERENCE_AMPLITUDE * 10 ** (dbm / 20)


# DECKS
def supplies():
    """Supplies, bias controls and drive of the harmonics bench, without the macro and its .control."""
    text = (ROOT / "benches/include/harmonics.inc").read_text().split(".control")[0]
    text, found = re.subn(r"^xdut .*korwa$", "", text, flags=re.M)
    if found != 1:
        raise FitError("benches/include/harmonics.inc: no single xdut line")
    return text


def prelude(title, fin=F_IN):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param fin={fin:.6g}",
        f".include {ROOT}/circuits/networks.sp",
        f".include {ROOT}/circuits/korwa.sp",
        f".include {ROOT}/benches/include/trim.inc",
    ]


def with_drive(text, amplitude):
    text, found = re.subn(r"^vin src 0 .*$", f"vin src 0 dc 0 sin(0 {amplitude:.6g} {{fin}} 0 0 0)", text, flags=re.M)
    if found != 1:
        raise FitError("benches/include/harmonics.inc: no single vin line")
    return text


def tran_control(name, probes, stop, step="0.25p"):
    return [
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step} {stop:.6g} 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def write(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def macro_lines():
    # the load resistor comes with the harmonics bench's sources
    return ["xdut rf_in rf_out vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4 korwa"]


def reference_deck(folder, name, fin, amplitude):
    """Whole macro with its bias blocks, driven as in the harmonics bench."""
    lines = prelude(f"Korwa model bench: whole macro at {amplitude:.4g} V, {fin:.6g} Hz", fin)
    lines += [with_drive(supplies(), amplitude), *macro_lines()]
    lines += tran_control(name, ["v(rf_out)", "v(src)"], REFERENCE_STOP)
    return write(folder, name, lines)


def network_deck(folder, name, node, band):
    """Biased macro, drive off, a unit AC current into one node: the impedance that tunes its tank."""
    lines = prelude(f"Korwa model bench: impedance at {node}")
    lines += [with_drive(supplies(), 0).replace("sin(0 0 {fin} 0 0 0)", "ac 0"), *macro_lines()]
    lines += [f"iinject 0 {node} dc 0 ac 1"]
    if name == "network_mid":
        lines += [f"iprobe_{n} 0 xdut.{n} dc 0 ac 0" for n in BIAS_NODES]
    lines += [".control", "set num_threads=1", "op"]
    if name == "network_mid":
        # operating point and low-frequency output resistance of each bias node
        for n in BIAS_NODES:
            lines += [f"let level = v(xdut.{n})", f'echo "bias_{n} = $&level"']
        lines += ["alter iinject acmag=0"]
        for n in BIAS_NODES:
            lines += [
                f"alter iprobe_{n} acmag=1",
                "ac lin 1 1k 1k",
                f"let resistance = real(v(xdut.{n}))",
                f'echo "resistance_{n} = $&resistance"',
                f"alter iprobe_{n} acmag=0",
            ]
        lines += ["alter iinject acmag=1"]
    lines += [
        f"ac lin 57 {band[0]:.6g} {band[1]:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt real(v({node})) imag(v({node}))",
        ".endc",
        ".end",
    ]
    return write(folder, name, lines)


def settle_deck(folder):
    """Undriven macro from power-down, bias_en and fast_charge as PWL sources, coarse step."""
    text = with_drive(supplies(), 0)
    pulse = (f"pwl(0 0 {T_WAKE:.6g} 0 {T_WAKE + 20e-12:.6g} {{vddd}})")
    charge = (f"pwl(0 0 {T_WAKE:.6g} 0 {T_WAKE + 20e-12:.6g} {{vddd}} "
              f"{T_WAKE + T_CHARGE:.6g} {{vddd}} {T_WAKE + T_CHARGE + 20e-12:.6g} 0)")
    text, found = re.subn(r"^vbias_en bias_en_src 0 .*$", f"vbias_en bias_en_src 0 dc 0 {pulse}", text, flags=re.M)
    text, found_fast = re.subn(r"^vfast fast_src 0 .*$", f"vfast fast_src 0 dc 0 {charge}", text, flags=re.M)
    if found != 1 or found_fast != 1:
        raise FitError("benches/include/harmonics.inc: no single vbias_en or vfast line")
    probes = [f"v(xdut.{n})" for n in BIAS_NODES]
    lines = prelude("Korwa model bench: bias settling after enable, drive off")
    lines += [text, *macro_lines()]
    lines += tran_control("settle", probes, SETTLE_STOP, step="20p")
    return write(folder, "settle", lines)


def fit_deck(folder, name, fin, amplitude, bias, resistance):
    """RF block alone with supply_decap, each bias node fed by a DC source through a resistor.

    The sources hold the operating point of the whole macro at this corner and the resistors are
    the bias blocks' output resistance at 1 kHz, both from the network run, so the class-C base
    currents pull the bias as in the whole macro (1.8 dB of 4f0 at slow_hot). The RF block costs
    about a twelfth of the whole macro per nanosecond.
    """
    text = with_drive(supplies(), amplitude)
    lines = prelude(f"Korwa model bench: RF block at {amplitude:.4g} V", fin)
    lines += [
        text,
        "xdecap vcc 0 supply_decap",
        f"xrf rf_in rf_out vcc 0 {' '.join(BIAS_NODES)} ctr bcas korwa_rf",
        *[f"vhold_{n} hold_{n} 0 dc {bias[n]:.6g}" for n in BIAS_NODES],
        *[f"rhold_{n} hold_{n} {n} {resistance[n]:.6g}" for n in BIAS_NODES],
    ]
    lines += tran_control(name, FIT_PROBES, FIT_STOP)
    return write(folder, name, lines)


# MEASUREMENTS
def last_window(record, column, fin, orders=5):
    start = record.time[-1] - PERIODS / fin - 1e-15
    return harmonics(record.time, record.column(column), fin, start, PERIODS, orders=orders)


def relative(result, reference, order):
    """Harmonic phasor with its phase taken against order times the reference's f0 phase."""
    turn = reference / abs(reference)
    return result.phasors[order] * np.conj(turn) ** order


def output_levels(record, fin):
    out = last_window(record, "v(rf_out)", fin)
    return {order: out.power_dbm(order) for order in range(1, 6)}


def read_ac(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: not an AC record of real and imaginary parts")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def tank(frequency, impedance):
    """Parallel R, L, C by least squares on the admittance over the band."""
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    centre = float(np.mean(omega))
    basis = np.column_stack([omega / centre, -centre / omega])
    (susceptance_c, susceptance_l), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    capacitance, inverse_l = susceptance_c / centre, susceptance_l * centre
    conductance = float(np.mean(admittance.real))
    if capacitance <= 0 or inverse_l <= 0 or conductance <= 0:
        raise FitError(f"no parallel resonance in the band (C {capacitance:.3g}, 1/L {inverse_l:.3g}, G {conductance:.3g})")
    fitted = conductance + 1j * (omega * capacitance - inverse_l / omega)
    spread = float(np.max(np.abs(20 * np.log10(np.abs(admittance / fitted)))))
    return {"r": 1 / conductance, "l": float(1 / inverse_l), "c": float(capacitance), "error_db": spread}


def tank_impedance(values, frequency):
    omega = 2 * np.pi * frequency
    return 1 / (1 / values["r"] + 1j * omega * values["c"] + 1 / (1j * omega * values["l"]))


def bias_settling(record):
    """Time constant of a first-order state that settles when the slowest bias node does."""
    latest = 0.0
    for n in BIAS_NODES:
        values = record.column(f"v(xdut.{n})")
        step = values[-1] - values[0]
        if abs(step) < 1e-3:
            continue
        outside = np.nonzero(np.abs(values - values[-1]) > 0.01 * abs(step))[0]
        if len(outside) and record.time[outside[-1]] > latest:
            latest = record.time[outside[-1]]
    if latest <= T_WAKE or latest >= 0.9 * SETTLE_STOP:
        raise FitError(f"bias settling at {latest * 1e9:.3g} ns lies outside the record")
    # 1% of the step is ln(100) time constants
    return (latest - T_WAKE) / math.log(100)


def describing(x):
    """Fundamental amplitude of tanh(x cos(phi))."""
    phi = (np.arange(256) + 0.5) * np.pi / 256
    x = np.atleast_1d(np.asarray(x, dtype=float))
    return np.array([2 * np.mean(np.tanh(value * np.cos(phi)) * np.cos(phi)) for value in x])


def fit(records, fin, networks, tau):
    """Every model parameter from the block runs of this corner."""
    omega = 2 * np.pi * fin
    mid_tank, quad_tank, r_out = networks
    rows = []
    for dbm in FIT_DRIVES_DBM:
        record = records[dbm]
        window = {name: last_window(record, name, fin) for name in FIT_PROBES}
        u = window["v(rf_in)"]
        rows.append({
            "dbm": dbm,
            "u": u.phasors[1],
            "source": window["v(src)"].phasors[1],
            "window": window,
        })
    parameters = {}

    # INPUT MATCH
    admittance = np.array([(row["source"] - row["u"]) / SOURCE_OHMS / row["u"] for row in rows])
    conductance, susceptance = float(np.mean(admittance.real)), float(np.mean(admittance.imag))
    if conductance <= 0:
        raise FitError("input conductance is not positive")
    parameters["r_in"] = 1 / conductance
    parameters["c_in"] = max(susceptance, 0.0) / omega
    parameters["l_in"] = 1 / (omega * -susceptance) if susceptance < 0 else 1.0
    matched = conductance + 1j * susceptance
    divider = 1 / (1 + SOURCE_OHMS * matched)
    # Phases are taken against the model's own rf_in, the source through the fitted match, and
    # the knots sit at the model's rf_in amplitude of each drive, so a drive meets its own knot.
    for row in rows:
        row["u"] = row["source"] * divider
        window = row.pop("window")
        row["mid"] = {k: relative(window["v(xrf.mid)"], row["u"], k) for k in range(1, 6)}
        row["emitter"] = (relative(window["v(xrf.e4)"], row["u"], 2) - relative(window["v(xrf.e5)"], row["u"], 2)) / 2
        row["quad"] = {k: relative(window["v(xrf.quad)"], row["u"], k) for k in (2, 4)}
        row["out"] = relative(window["v(rf_out)"], row["u"], 4)
        row["unwanted"] = {k: relative(window["v(rf_out)"], row["u"], k) for k in UNWANTED}

    # KNOTS AND CE DOUBLER
    levels = [20 * math.log10(abs(row["u"])) for row in rows]
    if np.any(np.diff(levels) <= 0):
        raise FitError("input amplitude does not grow with the drive")
    z_mid = {k: tank_impedance(mid_tank, k * fin) for k in range(1, 6)}
    current2 = np.array([row["mid"][2] / z_mid[2] for row in rows])
    ce_deg = np.degrees(np.unwrap(np.angle(current2)))
    leaks = {}
    for k in (1, 3, 5):
        ratio = np.mean([row["mid"][k] / z_mid[k] / i2 for row, i2 in zip(rows, current2)])
        leaks[k] = ratio
    for index, row in enumerate(rows):
        parameters[f"x{index}"] = levels[index]
        parameters[f"ce_db{index}"] = 20 * math.log10(abs(current2[index]))
        parameters[f"ce_deg{index}"] = float(ce_deg[index])
    for k, ratio in leaks.items():
        parameters[f"leak{k}_db"] = 20 * math.log10(abs(ratio))
        parameters[f"leak{k}_deg"] = float(np.degrees(np.angle(ratio)))

    # TANKS AND OUTPUT
    for name, values in (("mid", mid_tank), ("quad", quad_tank)):
        parameters[f"r_{name}"] = values["r"]
        parameters[f"l_{name}"] = values["l"]
        parameters[f"c_{name}"] = values["c"]
    parameters["r_out"] = r_out
    load = r_out * LOAD_OHMS / (r_out + LOAD_OHMS)

    # SERIES BALUN
    balun = np.mean([row["emitter"] / row["mid"][2] for row in rows])
    parameters["balun_db"] = 20 * math.log10(abs(balun))
    parameters["balun_deg"] = float(np.degrees(np.angle(balun)))
    z_quad2 = tank_impedance(quad_tank, 2 * fin)
    feed = np.mean([row["quad"][2] / z_quad2 / row["mid"][2] for row in rows])
    parameters["feed_g"] = float(feed.real)
    parameters["feed_c"] = float(feed.imag / (2 * omega))

    # BUFFER
    quad4 = np.array([row["quad"][4] for row in rows])
    out4 = np.array([row["out"] for row in rows])
    rotation = np.angle(np.mean(out4 / quad4 * np.abs(quad4 / out4)))
    parameters["phase4_deg"] = float(np.degrees(rotation))

    def residual(logs):
        gain, saturation = np.exp(logs)
        model = load * gain * saturation * describing(np.abs(quad4) / saturation)
        return 20 * np.log10(model / np.abs(out4))

    start = np.log([np.max(np.abs(out4 / quad4)) / load, 2 * np.max(np.abs(quad4))])
    solution = least_squares(residual, start, method="lm")
    if not solution.success:
        raise FitError(f"buffer fit failed: {solution.message}")
    # The CB doubler below meets each fit drive through the buffer, so the buffer's ceiling must
    # lie above the strongest 4f0. Where the transistors' 4f0 peaks between drives (fast), the
    # free fit can pass under that peak; it is then fitted again with its ceiling held
    # CEILING_MARGIN above it.
    strongest = np.max(np.abs(out4)) / (load * describing(CEILING_DRIVE)[0])
    floor = CEILING_MARGIN * strongest
    if np.prod(np.exp(solution.x)) <= strongest:
        # log gain and log(ceiling over floor), the second held at or above zero
        def unheld(logs):
            return np.array([logs[0], logs[1] - logs[0] + math.log(floor)])

        solution = least_squares(lambda logs: residual(unheld(logs)), [solution.x[0], 0.0],
                                 bounds=([-np.inf, 0.0], [np.inf, np.inf]))
        if not solution.success:
            raise FitError(f"buffer fit with its ceiling held failed: {solution.message}")
        solution.x = unheld(solution.x)
    gain, saturation = np.exp(solution.x)
    parameters["g_buffer"] = float(gain)
    parameters["v_saturation"] = float(saturation)
    buffer_error = float(np.max(np.abs(residual(solution.x))))

    # CB DOUBLER
    # The buffer's residual is taken up here: the quad swing that the fitted buffer needs for the
    # transistors' 4f0 at rf_out, so the chain meets each fit drive at rf_out.
    # drive over saturation voltage, down to where tanh is linear to far below a part per million
    grid = np.concatenate([[0.0], np.logspace(-9, math.log10(CEILING_DRIVE), 4000)])
    gains = describing(grid)
    z_quad4 = tank_impedance(quad_tank, 4 * fin)
    cb_deg = []
    for index, row in enumerate(rows):
        target = abs(row["out"]) / (load * gain * saturation)
        if target >= gains[-1]:
            raise FitError(f"4f0 at {row['dbm']} dBm exceeds the fitted buffer's saturation")
        needed = saturation * np.interp(target, gains, grid)
        quad_needed = needed * np.exp(1j * (np.angle(row["out"]) - rotation))
        emitter = balun * row["mid"][2]
        current4 = quad_needed / z_quad4
        weight = current4 / abs(emitter) ** 2 / np.exp(2j * np.angle(emitter))
        parameters[f"cb_db{index}"] = 20 * math.log10(abs(weight))
        cb_deg.append(float(np.angle(weight)))
    for index, value in enumerate(np.degrees(np.unwrap(cb_deg))):
        parameters[f"cb_deg{index}"] = float(value)

    # SLOPES AT THE KNOTS
    # Shape-preserving slopes, so the model's cubic between the knots makes no overshoot.
    for name in ("ce_db", "ce_deg", "cb_db", "cb_deg"):
        values = [parameters[f"{name}{index}"] for index in range(len(levels))]
        slopes = PchipInterpolator(levels, values).derivative()(levels)
        for index, slope in enumerate(slopes):
            parameters[f"{name}_slope{index}"] = float(slope)

    parameters["tau_bias"] = tau
    quality = {"buffer_fit_error_db": buffer_error}
    transistor = {str(row["dbm"]): {"out_dbm": float(to_dbm(abs(row["out"]))), "mid_2f0_dbm": float(to_dbm(abs(row["mid"][2])))}
                  for row in rows}
    targets = {row["dbm"]: row["unwanted"] for row in rows}
    return parameters, quality, transistor, targets


# MODEL
def compile_model(folder):
    osdi = folder / "korwa.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/korwa.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise FitError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


def model_deck(folder, name, parameters, fin, amplitude, stop=MODEL_STOP):
    values = " ".join(f"{key}={value:.10g}" for key, value in sorted(parameters.items()))
    lines = [
        f"Korwa model at {amplitude:.4g} V, {fin:.6g} Hz",
        f".model korwa_model korwa {values}",
        f"vin src 0 dc 0 sin(0 {amplitude:.6g} {fin:.6g} 0 0 0)",
        f"rsrc src rf_in {SOURCE_OHMS:g}",
        "venable enable 0 1.2",
        "nmodel rf_in rf_out enable 0 korwa_model",
        f"rload rf_out 0 {LOAD_OHMS:g}",
        ".control",
        "pre_osdi korwa.osdi",
    ]
    lines += tran_control(name, ["v(rf_out)", "v(src)"], stop)[1:]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def model_levels(folder, name, fin):
    return output_levels(read_wrdata(folder / f"{name}.txt"), fin)


def input_divider(parameters, fin):
    """rf_in over the source voltage through the fitted input match."""
    omega = 2 * np.pi * fin
    admittance = 1 / parameters["r_in"] + 1j * (omega * parameters["c_in"] - 1 / (omega * parameters["l_in"]))
    return 1 / (1 + SOURCE_OHMS * admittance)


def fit_unwanted(folder, parameters, targets):
    """Output current of each unwanted harmonic at each knot: the transistors' at rf_out less the chain's own.

    The chain's own comes from a model run at each fit drive with these currents off. The currents
    load nothing upstream, so the two add at rf_out and the model meets each fit drive there.
    """
    jobs = []
    for dbm in FIT_DRIVES_DBM:
        name = f"chain_{dbm:+d}".replace("+", "p").replace("-", "m")
        jobs.append((model_deck(folder, name, parameters, F_IN, drive_amplitude(dbm)), f"{name}.txt"))
    workers = int(os.environ.get("MODEL_PROCESSES", "0")) or len(jobs)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda job: run(folder, *job), jobs))
    load = parameters["r_out"] * LOAD_OHMS / (parameters["r_out"] + LOAD_OHMS)
    divider = input_divider(parameters, F_IN)
    chain = {}
    for dbm, (deck, _) in zip(FIT_DRIVES_DBM, jobs):
        record = read_wrdata(folder / f"{deck.stem}.txt")
        u = last_window(record, "v(src)", F_IN).phasors[1] * divider
        out = last_window(record, "v(rf_out)", F_IN)
        chain[dbm] = {k: relative(out, u, k) for k in UNWANTED}
    levels = [parameters[f"x{index}"] for index in range(len(FIT_DRIVES_DBM))]
    for k in UNWANTED:
        current = np.array([(targets[dbm][k] - chain[dbm][k]) / load for dbm in FIT_DRIVES_DBM])
        if not np.all(np.abs(current) > 0):
            raise FitError(f"no output current left at harmonic {k}")
        values = {"db": 20 * np.log10(np.abs(current)), "deg": np.degrees(np.unwrap(np.angle(current)))}
        for name, series in values.items():
            slopes = PchipInterpolator(levels, series).derivative()(levels)
            for index, (value, slope) in enumerate(zip(series, slopes)):
                parameters[f"out{k}_{name}{index}"] = float(value)
                parameters[f"out{k}_{name}_slope{index}"] = float(slope)


def run_all(folder, jobs):
    with concurrent.futures.ThreadPoolExecutor(max(len(jobs), 1)) as pool:
        return list(pool.map(lambda job: run(folder, *job), jobs))


def characterize(folder, extra=()):
    """Block runs and the 0 dBm whole-macro reference of this corner; extra whole-macro runs on request."""
    write_spiceinit(folder)
    networks = {
        "network_mid": network_deck(folder, "network_mid", "xdut.xrf.mid", BANDS["mid"]),
        "network_quad": network_deck(folder, "network_quad", "xdut.xrf.quad", BANDS["quad"]),
        "network_out": network_deck(folder, "network_out", "rf_out", (4 * F_IN, 4 * F_IN * 1.001)),
    }
    references = {"reference": reference_deck(folder, "reference", F_IN, REFERENCE_AMPLITUDE)}
    for name, fin in extra:
        references[name] = reference_deck(folder, name, fin, REFERENCE_AMPLITUDE)
    # one ngspice process a worker; the sweeps set MODEL_PROCESSES to share the machine
    workers = int(os.environ.get("MODEL_PROCESSES", "0")) or len(references) + len(FIT_DRIVES_DBM) + 1
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        slow = [pool.submit(run, folder, deck, f"{name}.txt") for name, deck in references.items()]
        slow.append(pool.submit(run, folder, settle_deck(folder), "settle.txt"))
        texts = dict(zip(networks, pool.map(lambda name: run(folder, networks[name], f"{name}.txt"), networks)))
        bias, resistance = {}, {}
        for n in BIAS_NODES:
            for name, store in (("bias", bias), ("resistance", resistance)):
                found = re.findall(rf"^{name}_{n} = (\S+)$", texts["network_mid"], re.M)
                if len(found) != 1:
                    raise FitError(f"{name} of {n} printed {len(found)} times")
                store[n] = float(found[0])
            if not 0 < resistance[n] < 1e5:
                raise FitError(f"output resistance of {n} is {resistance[n]:.4g} ohm")
        fits = {dbm: fit_deck(folder, f"fit_{dbm:+d}".replace("+", "p").replace("-", "m"), F_IN, drive_amplitude(dbm),
                              bias, resistance)
                for dbm in FIT_DRIVES_DBM}
        runs = [pool.submit(run, folder, deck, deck.stem + ".txt") for deck in fits.values()]
        for job in runs + slow:
            job.result()
    records = {dbm: read_wrdata(folder / f"{deck.stem}.txt") for dbm, deck in fits.items()}
    tanks = []
    for name in ("network_mid", "network_quad"):
        tanks.append(tank(*read_ac(folder / f"{name}.txt")))
    _, seen = read_ac(folder / "network_out.txt")
    output = 1 / seen[0] - 1 / LOAD_OHMS
    if output.real <= 0:
        raise FitError("output conductance at 4f0 is not positive")
    tau = bias_settling(read_wrdata(folder / "settle.txt"))
    parameters, quality, transistor, targets = fit(records, F_IN, (tanks[0], tanks[1], 1 / output.real), tau)
    quality["tank_mid_error_db"] = tanks[0]["error_db"]
    quality["tank_quad_error_db"] = tanks[1]["error_db"]
    reference = {name: output_levels(read_wrdata(folder / f"{name}.txt"), fin)
                 for name, fin in [("reference", F_IN), *extra]}
    bias.update({f"{n}_ohm": value for n, value in resistance.items()})
    return parameters, quality, transistor, bias, reference, targets


def main():
    began = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, quality, transistor, bias, reference, targets = characterize(folder)
    compile_model(folder)
    fit_unwanted(folder, parameters, targets)
    run(folder, model_deck(folder, "model", parameters, F_IN, REFERENCE_AMPLITUDE), "model.txt")
    model = model_levels(folder, "model", F_IN)
    p4_model = model[4]
    p4_transistor = reference["reference"][4]
    figures = [p4_model, p4_transistor, *model.values(), *reference["reference"].values()]
    if not all(np.isfinite(figures)):
        raise FitError("a figure is not finite")
    (folder / "fit.json").write_text(json.dumps({
        "parameters": parameters, "quality": quality, "fit_points": transistor,
        "reference": {name: {str(k): v for k, v in levels.items()} for name, levels in reference.items()},
        "bias": bias, "fit_drives_dbm": FIT_DRIVES_DBM,
    }, indent=1))

    print(f"p4_model_dbm = {p4_model:.6g}")
    print(f"p4_transistor_dbm = {p4_transistor:.6g}")
    print(f"error_db = {abs(p4_model - p4_transistor):.6g}")
    for drive in FIT_DRIVES_DBM:
        print(f"fit_drive_dbm = {drive}")
    print("fit_includes_0dbm = 0")
    for order, name in ((1, "h1"), (2, "h2"), (3, "h3"), (5, "h5")):
        print(f"model_rejection_dbc_{name} = {p4_model - model[order]:.6g}")
        print(f"transistor_rejection_dbc_{name} = {p4_transistor - reference['reference'][order]:.6g}")
    for key, value in quality.items():
        print(f"{key} = {value:.6g}")
    for n, value in bias.items():
        print(f"bias_{n} = {value:.6g}" if n.endswith("_ohm") else f"bias_{n}_v = {value:.6g}")
    for key, value in sorted(parameters.items()):
        print(f"param_{key} = {value:.8g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - began:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
