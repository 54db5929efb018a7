#!/usr/bin/env python3
"""Power-down bench: the sequencer on the kit's cells, then the macro driven by its outputs.

The sequencer meets the macro only at its three output buffers' inputs, and both sit on ideal
supplies, so the bench runs them one after the other: first the sequencer alone with its clock
running and the buffers' inputs as load (benches/powerdown_sequencer.sp), then the macro with the
drive on, its buffers fed with the sequencer's outputs of the first run (benches/powerdown.sp).
Every supply's current is the sum of the two runs. The macro in one run with the 322 transistors
of the sequencer took three times as long, for the same time steps, which the drive sets.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import charge, entry_time, pwl_source, read_wrdata, running_mean  # noqa: E402
from tools.ngspice import inline, run, write_spiceinit  # noqa: E402

F_IN = 19.625e9
PERIOD = 1 / F_IN
STEP = PERIOD / 200          # the macro's record and largest step; the drive's own steps come out near 0.23 ps
T_OFF = 3e-9                 # enable falls; the decks' t_off
T_STOP = 28.2e-9             # the settled window starts 20 ns after entry
CLOCK = 2.5e-9
SEQUENCER_STEP = 1e-12       # the sequencer's record; its edges take 50 ps
SEQUENCER_TMAX = 2e-12       # its settled current at fast read 0.7785 uA, against 0.7801 uA with 1 ps steps
PWL_TOLERANCE = 2e-3         # V, largest gap between a sequencer output and its PWL copy, far below a threshold
# settled current: VCC over the last 100 input periods and vddd over the last two clock periods,
# from 20 ns after enable falls; an entry must end before then
VCC_SETTLED = 100 * PERIOD
VDDD_SETTLED = 2 * CLOCK
TOLERANCE_UA = 5
OUTPUTS = ["bias_en_q", "fast_charge_q", "ready_q"]

# Each npn as its base and emitter nodes in the macro; parallel units share their node pair, so one
# pair stands for all of them. "0" is ground.
NPNS = {
    "q1": ("xdut.xrf.b1", "0"), "q2": ("xdut.xrf.b2", "0"), "q3": ("xdut.vb_cas", "xdut.xrf.xcore.cas_e"),
    "q4": ("xdut.vb_cb", "xdut.xrf.e4"), "q5": ("xdut.vtune", "xdut.xrf.e5"),
    "q6": ("xdut.xrf.b6", "xdut.xrf.xbuf.e6"), "q7": ("xdut.vb_bcas", "xdut.bcas"),
    "ref": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_ref"), "help": ("iref", "xdut.xbias.nbias"),
    "r_ce": ("xdut.xbias.xbg.j_ce", "0"), "s_ce": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_s_ce"),
    "pm_buf1": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_pm_buf1"),
    "pm_buf2": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_pm_buf2"),
    "r_buf": ("xdut.xbias.xbg.j_buf", "xdut.xbias.xbg.e_buf"),
    "s_buf": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_s_buf"),
    "j_cas": ("xdut.xbias.xbg.j_cas", "0"), "r_cas": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_r_cas"),
    "jc_cas": ("xdut.xbias.xbg.jc_cas", "0"), "rc_cas": ("xdut.xbias.xbg.nb_fc", "xdut.xbias.xbg.ec_cas"),
    "r_cb": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_r_cb"), "rc_cb": ("xdut.xbias.xbg.nb_fc", "xdut.xbias.xbg.ec_cb"),
    "bc1": ("xdut.xbias.xbg.k_bc", "xdut.xbias.xbg.y_bc"), "bc2": ("xdut.xbias.xbg.y_bc", "xdut.xbias.xbg.z_bc"),
    "r_bc": ("xdut.xbias.nbias", "xdut.xbias.xbg.e_r_bc"),
    "bcc1": ("xdut.xbias.xbg.kc_bc", "xdut.xbias.xbg.yc_bc"), "bcc2": ("xdut.xbias.xbg.yc_bc", "xdut.xbias.xbg.zc_bc"),
    "rc_bc": ("xdut.xbias.xbg.nb_fc", "xdut.xbias.xbg.ec_bc"),
    "b0": ("xdut.xbias.nbias", "xdut.xbias.xvt.e_b0"), "b1": ("xdut.xbias.nbias", "xdut.xbias.xvt.e_b1"),
    "b2": ("xdut.xbias.nbias", "xdut.xbias.xvt.e_b2"), "b3": ("xdut.xbias.nbias", "xdut.xbias.xvt.e_b3"),
    "b4": ("xdut.xbias.nbias", "xdut.xbias.xvt.e_b4"),
}


def write_deck(folder, name, body, saved, step, tmax):
    lines = [
        f"Korwa power-down, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *inline(ROOT / body, ROOT)[1:],
        ".control",
        "set num_threads=1",
        f"save {' '.join(saved)}",
        f"tran {step:.9g} {T_STOP:.9g} 0 {tmax:.9g}",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def sequencer_outputs(record):
    """Voltage sources that replay the sequencer's outputs of the first run."""
    lines = ["* the sequencer's outputs from the first run, written by benches/powerdown.py"]
    for net in OUTPUTS:
        lines.append(pwl_source(net, record.time, record.column(f"v({net})"), PWL_TOLERANCE))
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    # FIRST RUN: THE SEQUENCER
    saved = [f"v({net})" for net in OUTPUTS] + ["i(vvddd)"]
    run(folder, write_deck(folder, "sequencer", "benches/powerdown_sequencer.sp", saved, SEQUENCER_STEP,
                           SEQUENCER_TMAX), "sequencer.txt")
    sequencer = read_wrdata(folder / "sequencer.txt")
    (folder / "sequencer_outputs.inc").write_text(sequencer_outputs(sequencer))

    # SECOND RUN: THE MACRO WITH THE DRIVE ON
    nodes = sorted({node for pair in NPNS.values() for node in pair if node != "0"})
    saved = ["i(vvcc)", "i(vvddd)"] + [f"v({node})" for node in nodes]
    run(folder, write_deck(folder, "macro", "benches/powerdown.sp", saved, STEP, STEP), "macro.txt")
    macro = read_wrdata(folder / "macro.txt")
    time = macro.time

    # SUPPLY CURRENTS
    # VCC is averaged over the input period ending at each sample; vddd carries the clock's edges,
    # so it is averaged over two clock periods centred on each sample. vddd is the sum of the runs.
    vcc = charge(time, -macro.column("i(vvcc)") * 1e6)
    vddd_sequencer = np.interp(time, sequencer.time, charge(sequencer.time, -sequencer.column("i(vvddd)") * 1e6))
    vddd_macro = charge(time, -macro.column("i(vvddd)") * 1e6)
    vddd = vddd_macro + vddd_sequencer
    t_vcc = time[time >= time[0] + PERIOD]
    mean_vcc = running_mean(time, vcc, PERIOD, t_vcc)
    ends = time[time >= time[0] + VDDD_SETTLED]
    t_vddd, mean_vddd = ends - VDDD_SETTLED / 2, running_mean(time, vddd, VDDD_SETTLED, ends)

    end = time[-1]
    settled = {
        "vcc": running_mean(time, vcc, VCC_SETTLED, [end])[0],
        "vddd": running_mean(time, vddd, VDDD_SETTLED, [end])[0],
        "vddd_sequencer": running_mean(time, vddd_sequencer, VDDD_SETTLED, [end])[0],
        "vddd_macro": running_mean(time, vddd_macro, VDDD_SETTLED, [end])[0],
    }
    print(f"ipd_ua = {settled['vcc'] + settled['vddd']:.6g}")
    for supply, value in settled.items():
        print(f"ipd_{supply}_ua = {value:.6g}")

    # ENTRY: LAST TIME A SUPPLY IS MORE THAN 5 UA FROM ITS SETTLED CURRENT
    for supply, times, means in (("vcc", t_vcc, mean_vcc), ("vddd", t_vddd, mean_vddd)):
        entry = entry_time(times, means, settled[supply], TOLERANCE_UA, T_OFF) * 1e9
        print(f"entry_ns = {entry:.6g}")
        print(f"entry_ns_{supply} = {entry:.6g}")

    # MOST NEGATIVE VBE OF EVERY NPN
    def volts(node):
        return 0.0 if node == "0" else macro.column(f"v({node})")

    for device, (base, emitter) in NPNS.items():
        low = float(np.min(volts(base) - volts(emitter)))
        print(f"vbe_min_v = {low:.6g}")
        print(f"vbe_min_v_{device} = {low:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
