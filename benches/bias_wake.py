"""Decks, runs and readings shared by the late-reference and stopped-clock benches: the bias
blocks alone (benches/bias_wake.sp) woken by the sequencer, drive off."""
import os
import re
import struct
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402
from tools.ngspice import inline, run  # noqa: E402

T_ENABLE = 1.01e-9
IREF = 50e-6
BIAS = "xbias"
# the megohm filters, which fast charge sets
CHARGED = {"gf_cas": "xbias.xbg.gf_cas", "gf_cb": "xbias.gf_cb", "gf_bc": "xbias.xbg.gf_bc"}
# enable lands 0.05 ns before a rising clock edge, as in the wake-up bench's before_edge phase
CLK_DELAY = T_ENABLE + 0.05e-9 - 10e-12
STEP = "5p"
# A run with iref on the enable edge takes a finer step: at 5 ps the solver stepped back across
# the sequencer's enable event, which d_cosim cannot follow.
FINE_STEP = "2p"


def iref_source(t_iref):
    if t_iref is None:
        return "iiref vcc iref 0"
    return f"iiref vcc iref pwl(0 0 {t_iref - 10e-12:.6g} 0 {t_iref + 40e-12:.6g} {IREF:.6g})"


def sequencer(clock):
    """The sequencer's include, with its clock running or held at 'low' or 'high' from the start."""
    lines = inline(ROOT / "benches/include/wake_sequencer.inc", ROOT)
    if clock != "running":
        level = "0" if clock == "low" else "{vddd}"
        lines = [re.sub(r"^vclk clk_src 0 .*$", f"vclk clk_src 0 {level}", line) for line in lines]
    return lines


def write_deck(folder, name, body, probes, stop, params="", control=(), step=STEP):
    lines = [
        f"Korwa bias wake-up, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *inline(ROOT / "benches/bias_wake.sp", ROOT)[1:],
        *body,
        ".option rshunt=1e12",
        f".param t_enable={T_ENABLE:.6g} clk_delay={CLK_DELAY:.6g} {params}",
        ".control",
        "set num_threads=1",
        *control,
    ]
    if stop:
        lines += [
            f"save {' '.join(probes)}",
            f"tran 1p {stop:.6g} 0 {step}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt {' '.join(probes)}",
        ]
    lines += [".endc", ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ALWAYS-ON REFERENCE
# The enabled operating point of these blocks alone does not solve from scratch, and seeded
# with node sets from a woken run it still failed at fast. A transient of the always-on blocks
# started by .ic from that state, with each megohm filter bypassed by 3 kohm, settles within
# 40 ns, but it reads the replica's tap: the true filter node sits above it by the switches'
# leakage across the filter resistor (2.3 mV on gf_cas at typical). Its end state, every node
# but the filters', then holds a short run without the bypasses.
TOP_NODES = ("vcc", "vcc_b", "iref", "iref_ok", "vb_ce", "vb_cas", "vb_cb", "vtune", "vb_buf", "vb_bcas",
             "ctr", "bcas")
BYPASS = {"xbias.xbg.gf_cas": "xbias.xbg.g_cas", "xbias.gf_cb": "xbias.xbg.g_cb", "xbias.xbg.gf_bc": "xbias.xbg.g_bc"}
REF_STOP = 40e-9


def kept(nodes):
    return {node: value for node, value in nodes.items() if node.startswith(("xbias.", "xdecap.")) or node in TOP_NODES}


def reference(folder, name="reference"):
    """Supply currents (A) and filter voltages of the always-on operating point."""
    folder = Path(folder)
    body = [iref_source(T_ENABLE), *sequencer("running")]
    seed = write_deck(folder, f"{name}_seed", body, [], 0,
                      control=["save all", f"tran 1p 25n 24.9n {FINE_STEP}", "set filetype=binary", f"write {name}_seed.raw"])
    run(folder, seed, f"{name}_seed.raw")
    always_on = ["iiref vcc iref dc 50u", *inline(ROOT / "benches/include/always_on.inc", ROOT)]
    held = write_deck(folder, f"{name}_held", [
        *always_on,
        *[f".ic v({node})={value:.6g}" for node, value in kept(last_point(folder / f"{name}_seed.raw")).items()],
        *[f"rbypass{i} {filt} {tap} 3k" for i, (filt, tap) in enumerate(BYPASS.items())],
    ], [], 0, control=["save all", f"tran 1p {REF_STOP:.6g} {REF_STOP - 0.1e-9:.6g} 20p",
                       "set filetype=binary", f"write {name}_held.raw"])
    run(folder, held, f"{name}_held.raw")
    # The operating point of a short run, every node held by .ic but the filters, solves the
    # filter nodes alone against their own leakage.
    free = ("gf_cas", "gf_cb", "gf_bc", "xr_f_cas", "xr_f_cb", "xr_f_bc", "xc_f_cas", "xc_f_cb", "xc_f_bc")
    state = {node: value for node, value in kept(last_point(folder / f"{name}_held.raw")).items()
             if not any(part in node.split(".") or node.split(".")[-2:-1] == [part] for part in free)}
    probes = ["i(vvcc)", "i(vvddd)", *[f"v({node})" for node in CHARGED.values()]]
    deck = write_deck(folder, name, [*always_on, *[f".ic v({node})={value:.6g}" for node, value in state.items()]],
                      probes, 0, control=[f"save {' '.join(probes)}", "tran 1p 2p 0 1p",
                                          "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(probes)}"])
    run(folder, deck, f"{name}.txt")
    record = read_wrdata(folder / f"{name}.txt")
    values = {probe: float(record.column(probe)[0]) for probe in probes}
    # the .ic clamps carry current in that operating point, so the supplies are read from the held run
    currents = last_point(folder / f"{name}_held.raw", kind="current")
    values.update({probe: currents[probe] for probe in ("i(vvcc)", "i(vvddd)")})
    return values


def last_point(path, kind="voltage"):
    """Node voltages (or branch currents) at the last time point of a binary ngspice raw file."""
    data = Path(path).read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:start].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    names = []
    at = header.index("Variables:") + 1
    for line in header[at:at + count]:
        words = line.split()
        names.append((words[1], words[2]))
    values = struct.unpack_from(f"<{count}d", data, start + (points - 1) * count * 8)
    if kind == "current":
        return {f"i({name[:-len('#branch')]})" if name.endswith("#branch") else name: value
                for (name, found), value in zip(names, values) if found == "current"}
    return {name[2:-1] if name.startswith("v(") else name: value
            for (name, found), value in zip(names, values) if found == "voltage" and "#" not in name}


def crossing(time, values, level, rising, after=0.0):
    above = values > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(edges) == 0:
        return None
    i = edges[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def settled_after(time, values, target, band):
    """The last time the trace is outside target +- band, or the record's start if never."""
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if len(outside) == 0:
        return time[0]
    i = outside[-1]
    return time[min(i + 1, len(time) - 1)]
