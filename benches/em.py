#!/usr/bin/env python3
import os
import re
import resource
import sys
import time
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402
from tools.em_mesh import LayoutError, check_nets, read_core, resistances, solve_net  # noqa: E402
from tools.ngspice import inline, run, write_spiceinit  # noqa: E402

F_IN = 19.625e9
T_STOP = 5e-9
PERIODS = 16                 # each averaging window, in input periods
CORE = "xdut.xrf.xcore"      # the core's instance path in the macro
GDS = ROOT / "build/gds/stack_core.gds"
SCHEMATIC = ROOT / "circuits/stack_core.sp"
PINS = ("c", "b", "e")


# NETLIST
def npn_lines(lines, cell):
    """(index, name, c, b, e, nx) of every npn13G2 line inside the subcircuit cell."""
    found, inside = [], False
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5 and words[5].lower() == "npn13g2":
            nx = re.search(r"nx\s*=\s*(\d+)", line, re.IGNORECASE)
            found.append((i, words[0], words[1], words[2], words[3], int(nx.group(1)) if nx else 1))
    return found


def expected_devices():
    """Counts of npn13G2 by (c, b, e, nx) and the port list, from the schematic."""
    lines = SCHEMATIC.read_text().splitlines()
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt stack_core"))
    counts = defaultdict(int)
    for _, _, c, b, e, nx in npn_lines(lines, "stack_core"):
        counts[(c, b, e, nx)] += 1
    return ports, dict(counts)


def metered_netlist(source, target):
    """The netlist with a 0 V ammeter in series with the collector and the emitter of every npn
    of the core. Returns {device: (c, b, e, nx)}."""
    lines = Path(source).read_text().splitlines()
    devices = {}
    for i, name, c, b, e, nx in reversed(npn_lines(lines, "stack_core")):
        words = lines[i].split()
        tag = name.lower()
        words[1], words[3] = f"{tag}_c", f"{tag}_e"
        lines[i:i + 1] = [f"vam_{tag}_c {c} {tag}_c 0", " ".join(words), f"vam_{tag}_e {tag}_e {e} 0"]
        devices[tag] = (c, b, e, nx)
    if not devices:
        raise LayoutError(f"no npn13G2 of stack_core in {source}")
    Path(target).write_text("\n".join(lines) + "\n")
    return devices


def probes(devices):
    return [f"v.{CORE}.vam_{tag}_{pin}#branch" for tag in sorted(devices) for pin in ("c", "e")]


def write_deck(folder, netlist, devices):
    body, skipping = [], False
    for line in inline(ROOT / "benches/harmonics.sp", ROOT)[1:]:
        word = line.strip().lower()
        if word == ".control":
            skipping = True
        if not skipping and word != ".end":
            body.append(line)
        if word == ".endc":
            skipping = False
    lines = [
        "Korwa electromigration: DC current of every core device, driven",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        *body,
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes(devices))}",
        f"tran 0.25p {T_STOP:.6g} 0 0.25p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata em.txt {' '.join(probes(devices))}",
        ".endc",
        ".end",
    ]
    deck = folder / "em.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def window_mean(time_s, values, t_end, periods):
    """Mean over whole input periods ending at t_end."""
    t_start = t_end - periods / F_IN
    keep = time_s > t_start
    t = np.concatenate([[t_start], time_s[keep]])
    v = np.concatenate([[np.interp(t_start, time_s, values)], values[keep]])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


# CURRENTS OF EACH GROUP OF PARALLEL UNITS
def group_currents(record, devices):
    """Mean C, B, E current of one unit (mA, into C and B, out of E) for each (c, b, e, nx), over
    the last window, and the stack current's change from the window before."""
    t = record.time
    sums = defaultdict(list)
    step = []
    for tag, nets in devices.items():
        ic = record.column(f"v.{CORE}.vam_{tag}_c#branch")
        ie = record.column(f"v.{CORE}.vam_{tag}_e#branch")
        last = [window_mean(t, x, t[-1], PERIODS) * 1e3 for x in (ic, ie)]
        sums[nets].append((last[0], last[1] - last[0], last[1]))
        if nets[3] > 1:
            before = window_mean(t, ie, t[-1] - PERIODS / F_IN, PERIODS) * 1e3
            step.append(abs(last[1] - before) / abs(last[1]))
    groups = {}
    for nets, values in sums.items():
        values = np.array(values)
        spread = np.ptp(values[:, 2]) / abs(values[:, 2].mean())
        if spread > 0.01:
            raise RuntimeError(f"units of {nets} differ by {spread:.1%} in the simulation")
        groups[nets] = values.mean(axis=0)
    return groups, max(step) if step else 0.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)
    ports, expected = expected_devices()

    # LAYOUT
    started = time.process_time()
    core = read_core(GDS)
    check_nets(core, set(ports) | {net for key in expected for net in key[:3]}, ports)
    drawn = defaultdict(list)
    for device in core.devices:
        drawn[tuple(device.terminals[p.upper()].net for p in PINS) + (device.nx,)].append(device)
    if {key: len(found) for key, found in drawn.items()} != expected:
        raise LayoutError(f"devices in {GDS} do not match {SCHEMATIC}: {dict(drawn)} against {expected}")
    layout_cpu = time.process_time() - started

    # SIMULATION
    devices = metered_netlist(os.environ["SIGNOFF_NETLIST"], folder / "metered.sp")
    simulated = defaultdict(int)
    for nets in devices.values():
        simulated[nets] += 1
    if dict(simulated) != expected:
        raise LayoutError(f"extracted devices {dict(simulated)} do not match {expected}")
    deck = write_deck(folder, folder / "metered.sp", devices)
    run(folder, deck, "em.txt")
    sim_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    groups, step = group_currents(read_wrdata(folder / "em.txt"), devices)

    # MESH OF EACH NET
    started = time.process_time()
    sheet, cut = resistances()
    injections = defaultdict(list)
    for key, found in drawn.items():
        ic, ib, ie = groups[key]
        for device in found:
            for pin, ma in (("C", -ic), ("B", -ib), ("E", ie)):
                terminal = device.terminals[pin]
                injections[terminal.net].append((f"{device.name}.{pin}", terminal.layer, terminal.region, ma))
    worst = (0.0, "", "", 0.0, 0.0)  # ratio, net, layer, x, y
    for name in sorted(injections):
        big = max(injections[name], key=lambda item: abs(item[3]))[0]
        result = solve_net(core.nets[name], injections[name], sheet=sheet, cut=cut, reference=big)
        net_worst = max(result.worst.items(), key=lambda item: item[1][0])
        print(f"em_ratio = {net_worst[1][0]:.4g}")
        for layer, (ratio, x, y) in result.worst.items():
            print(f"em_{name}_{layer} = {ratio:.4g}")
        for layer, count in result.via_counts.items():
            print(f"vias_{name}_{layer} = {count}")
        # the spread of potential among the terminals of parallel units, which should share alike
        spread = 0.0
        for key, found in drawn.items():
            for pin in ("C", "B", "E"):
                values = [result.terminal_mv[f"{d.name}.{pin}"] for d in found if f"{d.name}.{pin}" in result.terminal_mv]
                if len(values) > 1:
                    spread = max(spread, max(values) - min(values))
        print(f"em_dv_{name}_mv = {spread:.4g}")
        print(f"em_port_{name}_ma = {result.port_ma:.4g}")
        if net_worst[1][0] > worst[0]:
            worst = (net_worst[1][0], name, net_worst[0], net_worst[1][1], net_worst[1][2])
    print(f"em_worst_{worst[1]}_{worst[2]} = {worst[0]:.4g}")
    print(f"em_worst_x_um = {worst[3]:.4g}")
    print(f"em_worst_y_um = {worst[4]:.4g}")
    stack = groups[next(key for key in groups if key[3] > 1)][2]
    print(f"em_stack_ma = {stack:.4g}")
    print(f"em_stack_step = {step:.4g}")
    print(f"em_sim_cpu_s = {sim_cpu:.4g}")
    print(f"em_mesh_cpu_s = {layout_cpu + time.process_time() - started:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"em: {error}", file=sys.stderr)
        sys.exit(1)
