#!/usr/bin/env python3
"""Supply-order bench: VCC first, vddd first, and vddd lost while the macro is biased.

Each case is its own ngspice run, two at a time. The VCC-first case runs three times: once
with the level shifters' latches left to fall as they will, and once with each latch state
forced at the start, VCC already up.
"""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import charge, read_wrdata, running_mean  # noqa: E402
from tools.ngspice import inline, run, write_spiceinit  # noqa: E402

RAMP = 50e-9
WINDOW = 100e-9              # supply current is averaged over this window
BIAS = "xdut.xbias"
IREF = 50e-6
# VCE counts only while a device conducts. In power-down Q5, Q7 and the beta helper hold VCC
# across collector and emitter with the base at the emitter and no current, where BVCEO does
# not apply.
VBE_ON = 0.4
# The judged VCE is the greatest that a conducting npn holds for HOLD or longer. On every
# power-down edge, whatever starts it, Q7's emitter reaches ground about 2 ns before its base
# falls below 0.4 V, so Q7 passes up to VCC for that long with its current falling; the peak is
# printed apart.
HOLD = 10e-9
GRID = 0.1e-9

# CASES
# VCC comes up at 10 ns with vddd absent, and vddd at 800 ns; the current is read before then.
VCC_FIRST = {
    "vcc": [(0, 0), (10e-9, 0), (10e-9 + RAMP, "vdd")],
    "vddd": [(0, 0), (800e-9, 0), (800e-9 + RAMP, "vddd")],
    "absent": (700e-9, 800e-9), "stop": 1200e-9, "bias_en": "0", "iref": False,
}
# With VCC up from the start the operating point holds the latches where .ic puts them. At
# fast no operating point was found with the latches alone set, so the sense and the gated
# buffers are set as well, to the one state that they can hold with vddd at 0 V.
SENSE = {"xpd.vddd_low": "vdd", "xpd.vddd_ok": 0, "xpd.force_v": "vdd", "xpd.run_v": 0,
         "pd_v": "vdd", "en_v": 0, "fc_v": 0, "nfc_v": "vdd", "pd_n": "vdd"}
# The enabled macro found no operating point at slow until its control nodes were set too.
AWAKE = {"xpd.en_l": 0, "xpd.pd_l": "vdd", "xpd.fc_l": "vdd", "xpd.nfc_l": 0,
         "xpd.vddd_low": 0, "xpd.vddd_ok": "vdd", "xpd.force_v": 0, "xpd.run_v": "vdd",
         "en_v": "vdd", "pd_v": 0, "fc_v": 0, "nfc_v": "vdd", "pd_n": 0}
FORCED = {
    "vcc": [(0, "vdd")], "vddd": VCC_FIRST["vddd"],
    "absent": VCC_FIRST["absent"], "stop": VCC_FIRST["stop"], "bias_en": "0", "iref": False,
}
CASES = {
    "vcc_first": VCC_FIRST,
    "vcc_first_latched_on": dict(FORCED, ic={"xpd.en_l": 0, "xpd.pd_l": "vdd", "xpd.fc_l": 0, "xpd.nfc_l": "vdd", **SENSE}),
    "vcc_first_latched_off": dict(FORCED, ic={"xpd.en_l": "vdd", "xpd.pd_l": 0, "xpd.fc_l": "vdd", "xpd.nfc_l": 0, **SENSE}),
    "vddd_first": {
        "vcc": [(0, 0), (300e-9, 0), (300e-9 + RAMP, "vdd")],
        "vddd": [(0, 0), (10e-9, 0), (10e-9 + RAMP, "vddd")],
        "absent": None, "stop": 800e-9, "bias_en": "0", "iref": False,
    },
    # enabled and biased from the operating point; vddd falls at 100 ns, iref stays on
    "vddd_drop": {
        "vcc": [(0, "vdd")],
        "vddd": [(0, "vddd"), (100e-9, "vddd"), (100e-9 + RAMP, 0)],
        "absent": (1400e-9, 1500e-9), "stop": 1500e-9, "bias_en": "vddd", "iref": True, "ic": AWAKE,
    },
}


# NPN LIST
def statements(path):
    """A netlist's statements, continuation lines joined and comments dropped, in lower case."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(paths):
    found, name = {}, None
    for path in paths:
        for line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[name] = {"ports": ports, "instances": []}
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                found[name]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return found


def npn_list(paths, top, top_nodes):
    """Every npn13G2 under the top instance as (path, collector, base, emitter), named as
    ngspice names the nets."""
    cells = subcircuits(paths)
    devices = []

    def walk(cell, prefix, nets):
        for name, nodes, model in cells[cell]["instances"]:
            here = [nets.get(node, f"{prefix}.{node}") for node in nodes]
            if model == "npn13g2":
                devices.append((f"{prefix}.{name}", here[0], here[1], here[2]))
            elif model in cells:
                walk(model, f"{prefix}.{name}", dict(zip(cells[model]["ports"], here)))

    walk(top, "xdut", dict(zip(cells[top]["ports"], top_nodes)))
    return devices


def netlist_files():
    files = [Path(os.environ["SIGNOFF_NETLIST"]), ROOT / "circuits/networks.sp", ROOT / "circuits/korwa.sp"]
    return files


def top_nodes():
    deck = (ROOT / "benches/supply_order.sp").read_text().lower()
    line = next(item for item in deck.splitlines() if item.startswith("xdut "))
    nodes = line.split()[1:-1]
    return ["0" if node in ("0", "gnd") else node for node in nodes]


# DECKS
def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {{{value}}}" if isinstance(value, str) else f"{time:.6g} {value}"
                             for time, value in points) + ")"


def write_deck(folder, name, case, saved):
    lines = [
        f"Korwa supply order, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *inline(ROOT / "benches/supply_order.sp", ROOT)[1:-1],
        f"vvcc vcc_pad 0 {pwl(case['vcc'])}",
        f"vvddd vddd 0 {pwl(case['vddd'])}",
        f"rbias_en_q bias_en_q {case['bias_en']} 1k",
        # iref has its own source, so the supply figures hold the macro's own current alone
        "vvref vref 0 {vdd}",
        f"iiref vref iref {IREF if case['iref'] else 0}",
    ]
    if "ic" in case:
        levels = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddd": float(os.environ["SIGNOFF_VDDD"])}
        lines.append(".ic " + " ".join(f"v({BIAS}.{node})={levels.get(value, value)}"
                                       for node, value in case["ic"].items()))
    lines += [
        ".control",
        "set num_threads=1",
        f"save {' '.join(saved)}",
        # with 5 ns steps the time step collapsed in a core npn where the sense trips
        f"tran 1n {case['stop']:.6g} 0 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# FIGURES
def figures(folder, name, case, devices):
    record = read_wrdata(folder / f"{name}.txt")
    time = record.time

    def volts(node):
        return np.zeros_like(time) if node == "0" else record.column(f"v({node})")

    printed = []
    if case["absent"]:
        start, end = case["absent"]
        total = charge(time, -(record.column("i(vvcc)") + record.column("i(vvddd)")) * 1e6)
        current = running_mean(time, total, end - start, [end])[0]
        printed.append(("ivddd_absent_ua", current))
    grid = np.arange(time[0], time[-1], GRID)
    span = int(round(HOLD / GRID))

    def vce_on(collector, base, emitter):
        vbe = np.interp(grid, time, volts(base) - volts(emitter))
        vce = np.interp(grid, time, volts(collector) - volts(emitter))
        on = np.where(vbe >= VBE_ON, vce, -np.inf)
        held = np.lib.stride_tricks.sliding_window_view(on, span).min(axis=1)
        return max(float(np.max(held)), 0.0), max(float(np.max(on)), 0.0)

    worst = max((vce_on(*nodes)[0], device) for device, *nodes in devices)
    peak = max((vce_on(*nodes)[1], device) for device, *nodes in devices)
    printed.append(("vce_max_v", worst[0]))
    return printed, worst[1], peak


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    devices = npn_list(netlist_files(), "korwa", top_nodes())
    if not devices:
        raise RuntimeError("no npn13G2 found in the netlist")
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    saved = ["i(vvcc)", "i(vvddd)"] + [f"v({node})" for node in nodes]

    decks = {name: write_deck(folder, name, case, saved) for name, case in CASES.items()}
    with ThreadPoolExecutor(max_workers=1) as pool:
        runs = {name: pool.submit(run, folder, deck, f"{name}.txt") for name, deck in decks.items()}
        for job in runs.values():
            job.result()

    print(f"npn_count = {len(devices)}")
    for name, case in CASES.items():
        printed, where, (peak, device) = figures(folder, name, case, devices)
        for figure, value in printed:
            print(f"{figure} = {value:.6g}")
            print(f"{figure}_{name} = {value:.6g}")
        print(f"vce_peak_v_{name} = {peak:.6g}")
        print(f"# {name}: greatest held VCE in {where}, greatest peak in {device}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"supply_order: {error}", file=sys.stderr)
        sys.exit(1)
