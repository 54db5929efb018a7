#!/usr/bin/env python3
"""Phase-noise bench: spot noise at each bias node from .noise times the 4f0 phase sensitivity from transients."""
import concurrent.futures
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import added_phase_noise_dbc_hz, harmonics, phase_sensitivity, read_wrdata, settled_point, wrap_degrees  # noqa: E402
from tools.ngspice import run, write_spiceinit  # noqa: E402

F_IN = 19.625e9
NODES = ["vb_ce", "vb_cas", "vb_cb", "vtune", "vb_buf", "vb_bcas"]
OFFSET = 1e-3
# windows after the thermal settling of the stack, as in the harmonics bench
T_WINDOW = 4e-9
PERIODS = 12
PARTS = 3
T_STOP = T_WINDOW + PERIODS / F_IN + 10e-12



# DECKS
def sources(drive):
    """Supplies, controls and drive of the harmonics bench, with the macro split at its bias nodes."""
    text = (ROOT / "benches/include/harmonics.inc").read_text().split(".control")[0]
    split = "\n".join([
        "xdecap vcc 0 supply_decap",
        f"xrf rf_in rf_out vcc 0 {' '.join('rf_' + n for n in NODES)} ctr bcas korwa_rf",
        "xbias vcc vddd 0 iref bias_en fast_charge trim0 trim1 trim2 trim3 trim4",
        f"+ {' '.join(NODES)} ctr bcas iref_ok korwa_bias",
    ])
    text, found = re.subn(r"^xdut .*korwa$", split, text, flags=re.M)
    if found != 1:
        raise RuntimeError("benches/include/harmonics.inc: no single xdut line to split")
    if not drive:
        text, found = re.subn(r"^vin src 0 .*$", "vin src 0 dc 0 ac 0", text, flags=re.M)
        if found != 1:
            raise RuntimeError("benches/include/harmonics.inc: no single vin line")
    return text


def prelude(title, drive, offsets):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param fin={F_IN}",
        f".include {ROOT}/circuits/networks.sp",
        f".include {ROOT}/circuits/korwa.sp",
        f".include {ROOT}/benches/include/trim.inc",
        sources(drive),
        "* SERIES SOURCES AT THE FOLLOWER OUTPUTS",
    ]
    lines += [f"voffset_{n} rf_{n} {n} dc {offsets.get(n, 0):.6g}" for n in NODES]
    return lines


def noise_deck(folder):
    lines = prelude("Korwa phase noise: spot noise at 1 MHz at each bias node, drive off", False, {})
    lines += [".control", "set num_threads=1", "op"]
    for n in NODES:
        lines += [
            f"noise v(rf_{n}) vin dec 1 1meg 1meg",
            "let nv = onoise_spectrum*1e9",
            f'echo "spot_nv_{n} = $&nv"',
        ]
    lines += [".endc", ".end"]
    deck = folder / "noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def offset_deck(folder, name, offsets, probed):
    probes = ["v(rf_out)", "v(src)"] + [f"v(rf_{n})" for n in probed]
    lines = prelude(f"Korwa phase noise: 4f0 phase, offsets {name}", True, offsets)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran 0.25p {T_STOP:.6g} 0 0.25p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder, deck, record=True):
    """The noise deck's log, or the path of an offset deck's record."""
    data = f"{deck.stem}.txt"
    text = run(folder, deck, data if record else None)
    return folder / data if record else text


def spot_noise(text):
    # KLU gives wrong .noise results, so the deck must have run on the sparse solver
    if "Using SPARSE" not in text:
        raise RuntimeError("the noise deck did not run on the sparse solver")
    spots = {}
    for n in NODES:
        found = re.findall(rf"^spot_nv_{n} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"noise at {n} printed {len(found)} times, once expected")
        value = float(found[0])
        if not np.isfinite(value) or value <= 0:
            raise RuntimeError(f"noise at {n} is {value} nV/rtHz")
        spots[n] = value
    return spots


# WINDOWS
def window(record, start=T_WINDOW, periods=PERIODS):
    return settled_point(record.time, record.column("v(rf_out)"), record.column("v(src)"), F_IN, start, periods)


def node_level(record, node):
    return harmonics(record.time, record.column(f"v(rf_{node})"), F_IN, T_WINDOW, PERIODS, orders=1).dc


def phase_change(record, reference):
    """Whole-window phase change against the reference, and its spread over the window's parts."""
    whole = float(wrap_degrees(window(record)[1] - window(reference)[1]))
    length = PERIODS // PARTS
    parts = []
    for index in range(PARTS):
        start = T_WINDOW + index * length / F_IN
        parts.append(float(wrap_degrees(window(record, start, length)[1] - window(reference, start, length)[1])))
    return whole, float(np.ptp(parts))


def main():
    began = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    # Each offset is held from the start, so the stack's self-heating settles with it. A step within
    # a run took some 8 ns to settle through the self-heating, too long for six nodes in one run.
    decks = {"reference": offset_deck(folder, "reference", {}, NODES)}
    for n in NODES:
        decks[n] = offset_deck(folder, n, {n: OFFSET}, [n])
    decks["reversed"] = offset_deck(folder, "reversed", {n: -OFFSET for n in NODES}, NODES)
    jobs = [(noise_deck(folder), False)] + [(deck, True) for deck in decks.values()]
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: simulate(folder, *job), jobs))
    spots = spot_noise(results[0])
    records = {name: read_wrdata(path) for name, path in zip(decks, results[1:])}

    # SENSITIVITY OF EACH NODE
    reference = records["reference"]
    p4_ref, phase_ref = window(reference)
    print(f"p4_ref_dbm = {p4_ref:.6g}")
    print(f"phase4_ref_deg = {phase_ref:.6g}")
    sensitivity = {}
    for n in NODES:
        record = records[n]
        # Per volt at the RF side of the node, where .noise reads the noise; the follower's output
        # resistance takes up part of each offset (about a fifth at vb_ce).
        change = node_level(record, n) - node_level(reference, n)
        moved, spread = phase_change(record, reference)
        sensitivity[n] = phase_sensitivity(0.0, moved, change)
        floor = np.radians(spread) / abs(change)
        contribution = added_phase_noise_dbc_hz([spots[n] * 1e-9], [sensitivity[n]])
        print(f"spot_nv_{n} = {spots[n]:.6g}")
        print(f"node_change_mv_{n} = {change * 1e3:.6g}")
        print(f"phase_change_deg_{n} = {moved:.6g}")
        print(f"sensitivity_rad_v_{n} = {sensitivity[n]:.6g}")
        print(f"resolution_rad_v_{n} = {floor:.6g}")
        print(f"contribution_dbc_hz_{n} = {contribution:.6g}")
        if abs(sensitivity[n]) < 3 * floor:
            print(f"# note: the sensitivity to {n} lies within three times the spread over the window's parts")

    # LINEARITY
    # All offsets reversed at once, against the sum that the single-node sensitivities predict
    reversed_run = records["reversed"]
    moved, _ = phase_change(reversed_run, reference)
    predicted = sum(np.degrees(sensitivity[n]) * (node_level(reversed_run, n) - node_level(reference, n))
                    for n in NODES)
    print(f"phase_change_deg_reversed = {moved:.6g}")
    print(f"phase_predicted_deg_reversed = {predicted:.6g}")
    print(f"linearity_error_pct = {100 * (moved - predicted) / abs(predicted):.6g}")

    # ADDED PHASE NOISE
    # The nodes are treated as uncorrelated, so their contributions add in power.
    added = added_phase_noise_dbc_hz([spots[n] * 1e-9 for n in NODES], [sensitivity[n] for n in NODES])
    print("estimate_from_noise = 1")
    print(f"added_dbc_hz = {added:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - began:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
