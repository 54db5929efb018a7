#!/usr/bin/env python3
"""Wake-up bench: an always-on reference and two enable phases, each in its own ngspice run.

At fast and typical a third case wakes the macro after a settled frame and 10 ns of power-down,
with 100 fF on the iref pin, in two runs: the sequencer alone (benches/wakeup_frame_sequencer.sp),
then the macro from its biased operating point with the sequencer's outputs replayed through the
kit buffers (benches/wakeup_frame.sp).
"""
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import (MeasurementError, charge, pwl_source, read_wrdata, running_mean, settle_time,  # noqa: E402
                     settled_point, sliding_fourth, wrap_degrees)
from tools.ngspice import inline, run, write_spiceinit  # noqa: E402

F_IN = 19.625e9
T_ENABLE = 3.01e-9
LIMIT = 20e-9
REF_STOP = 15e-9
WAKE_STOP = T_ENABLE + LIMIT + 5e-9

# Clock edges 0.1 ns before and 0.05 ns after the enable edge, so enable lands
# just after one edge (longest synchronizer delay) or just before one (shortest fast charge).
PHASES = {
    "after_edge": T_ENABLE - 0.10e-9 - 2.5e-9 - 10e-12,
    "before_edge": T_ENABLE + 0.05e-9 - 2.5e-9 - 10e-12,
}

# WAKE-UP AFTER A FRAME
# The specification's power-down current binds at fast, and the wake-up starts from that state;
# typical is the corner of the trim. The frame's times are the macro run's; the sequencer's run
# is t_shift longer, so that its first wake has settled when the replay starts.
FRAME_CORNERS = ("fast", "typical")
T_SHIFT = 30e-9
T_FRAME_OFF = 1.01e-9
T_FRAME_ON = 11.01e-9
FRAME_STOP = T_FRAME_ON + LIMIT + 1.5e-9    # long enough to judge the limit; a later settling fails
FRAME_CLK_DELAY = (T_SHIFT + T_FRAME_ON - 0.10e-9 - 10e-12) % 2.5e-9    # the after_edge phase
FRAME_OUTPUTS = ["bias_en_a", "fast_charge_a", "ready_a"]
PWL_TOLERANCE = 2e-3        # V, largest gap between a bridge output and its PWL copy

SAVED = ["v(rf_out)", "v(src)", "v(fast_charge)", "v(bias_en)"]
BIAS_NODES = ["vb_ce", "vb_cas", "vb_cb", "vtune", "vb_buf", "vb_bcas"]
FILTER_NODES = ["xbg.gf_ce", "xbg.gf_cas", "gf_cb", "xbg.gf_buf", "xbg.gf_bc"]
# the megohm filters, which fast charge sets; gf_ce and gf_buf only decouple RF
CHARGED = ["gf_cas", "gf_cb", "gf_bc"]



def probes(always_on=True):
    nodes = [] if always_on else ["v(ready)"]
    nodes += [f"v(xdut.{n})" for n in BIAS_NODES]
    nodes += [f"v(xdut.xbias.{n})" for n in FILTER_NODES]
    return SAVED + nodes


def write_deck(folder, name, always_on, clk_delay, t_stop):
    body = inline(ROOT / "benches/wakeup.sp", ROOT)[1:]
    extra = inline(ROOT / "benches/include" / ("always_on.inc" if always_on else "wake_sequencer.inc"), ROOT)
    lines = [
        f"Korwa wake-up, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *body,
        *extra,
        "* A cold npn13G2 stopped one slow-corner run with a time step too small at 20 ns; tiny",
        "* shunts on every node let it through and move no figure.",
        ".option rshunt=1e12",
        f".param always_on={1 if always_on else 0} clk_delay={clk_delay:.6g}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        f"save {' '.join(probes(always_on))}",
        f"tran 0.25p {t_stop:.6g} 0 0.25p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(probes(always_on))}",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder, deck):
    run(folder, deck, f"{deck.stem}.txt")
    return folder / f"{deck.stem}.txt"


def frame_deck(folder, name, body, lines, saved, tran, macro):
    """One run of the after-frame case; the macro's run includes the netlist and its RF options."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"Korwa wake-up after a frame, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *([f".include {os.environ['SIGNOFF_NETLIST']}"] if macro else []),
        *inline(ROOT / body, ROOT)[1:-1],
        *lines,
        ".control",
        "set num_threads=1",
        *(["set xtrtol=7"] if macro else []),
        f"save {' '.join(saved)}",
        tran,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]) + "\n")
    return deck


def after_frame(folder):
    """The sequencer alone, then the macro from its biased state with the sequencer's outputs."""
    outputs = [f"v(xseq.{net})" for net in FRAME_OUTPUTS]
    deck = frame_deck(folder, "frame_sequencer", "benches/wakeup_frame_sequencer.sp",
                      [f".param clk_delay={FRAME_CLK_DELAY:.6g}"], outputs,
                      f"tran 1p {T_SHIFT + FRAME_STOP:.6g} 0 2p", macro=False)
    sequencer = read_wrdata(simulate(folder, deck))
    late = sequencer.time >= T_SHIFT
    time = np.concatenate([[0.0], sequencer.time[late] - T_SHIFT])
    lines = ["* the sequencer's bridge outputs from t_shift on, written by benches/wakeup.py"]
    for net, probe in zip(FRAME_OUTPUTS, outputs):
        values = np.concatenate([[np.interp(T_SHIFT, sequencer.time, sequencer.column(probe))],
                                 sequencer.column(probe)[late]])
        lines.append(pwl_source(net, time, values, PWL_TOLERANCE))
    (folder / "frame_sequencer.inc").write_text("\n".join(lines) + "\n")
    deck = frame_deck(folder, "frame", "benches/wakeup_frame.sp", [".option rshunt=1e12"], SAVED + ["i(vvcc)"],
                      f"tran 0.25p {FRAME_STOP:.6g} 0 0.25p", macro=True)
    return simulate(folder, deck)


def settling(t, out, src, p4_ref, phase_ref, t_enable):
    """Seconds from t_enable until 4f0 stays in tolerance, and whether that happened in the record.

    A record that never settles gives its own length after t_enable, a lower bound that fails
    the row.
    """
    sliding = sliding_fourth(t, out, src, F_IN, t_enable, window_periods=4, step_periods=1)
    try:
        return settle_time(sliding, p4_ref, phase_ref, t_enable=t_enable), 1
    except MeasurementError:
        return t[-1] - t_enable, 0


def crossing(time, values, level, rising, after=0.0):
    above = values > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(edges) == 0:
        return None
    i = edges[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    write_spiceinit(folder)

    decks = {"reference": write_deck(folder, "reference", True, 0.4e-9, REF_STOP)}
    for name, delay in PHASES.items():
        decks[name] = write_deck(folder, name, False, delay, WAKE_STOP)
    frame = os.environ["SIGNOFF_CORNER"] in FRAME_CORNERS
    with concurrent.futures.ThreadPoolExecutor(len(decks) + frame) as pool:
        framed = pool.submit(after_frame, folder) if frame else None
        records = dict(zip(decks, pool.map(lambda d: simulate(folder, d), decks.values())))
        frame_record = framed.result() if frame else None

    # REFERENCE WINDOW
    ref = read_wrdata(records["reference"])
    ref_start = ref.time[-1] - 16 / F_IN
    p4_ref, phase_ref = settled_point(ref.time, ref.column("v(rf_out)"), ref.column("v(src)"), F_IN, ref_start, 16)
    print(f"p4_ref_dbm = {p4_ref:.6g}")
    print(f"phase4_ref_deg = {phase_ref:.6g}")
    ref_values = {n: ref.column(n)[-1] for n in probes()[len(SAVED):]}

    # EACH ENABLE PHASE
    for name in PHASES:
        rec = read_wrdata(records[name])
        t, out, src = rec.time, rec.column("v(rf_out)"), rec.column("v(src)")
        settle, settled = settling(t, out, src, p4_ref, phase_ref, T_ENABLE)
        p4, phase = settled_point(t, out, src, F_IN, t[-1] - 16 / F_IN, 16)
        ready = crossing(t, rec.column("v(ready)"), vddd / 2, True, T_ENABLE)
        charge_end = crossing(t, rec.column("v(fast_charge)"), vddd / 2, False, T_ENABLE)
        if ready is None or charge_end is None:
            raise RuntimeError(f"{name}: ready or the end of fast charge never crossed vddd/2")
        print(f"settle_ns = {settle * 1e9:.6g}")
        print(f"settled_in_record_{name} = {settled}")
        print(f"p4_dbm = {p4:.6g}")
        print(f"ready_ns = {(ready - T_ENABLE) * 1e9:.6g}")
        print(f"ready_margin_ns = {(ready - T_ENABLE - settle) * 1e9:.6g}")
        print(f"charge_end_ns_{name} = {(charge_end - T_ENABLE) * 1e9:.6g}")
        print(f"p4_end_error_db = {abs(p4 - p4_ref):.6g}")
        print(f"phase4_end_error_deg = {abs(float(wrap_degrees(phase - phase_ref))):.6g}")
        for node, value in ref_values.items():
            label = node[2:-1].split(".")[-1]
            at_charge_end = np.interp(charge_end, t, rec.column(node))
            at_limit = np.interp(T_ENABLE + LIMIT, t, rec.column(node))
            print(f"charge_error_mv_{label}_{name} = {(at_charge_end - value) * 1e3:.6g}")
            print(f"limit_error_mv_{label}_{name} = {(at_limit - value) * 1e3:.6g}")
            if label in CHARGED:
                print(f"filter_error_mv = {abs(at_limit - value) * 1e3:.6g}")

    # AFTER A FRAME
    if frame_record is not None:
        rec = read_wrdata(frame_record)
        t, out, src = rec.time, rec.column("v(rf_out)"), rec.column("v(src)")
        settle, settled = settling(t, out, src, p4_ref, phase_ref, T_FRAME_ON)
        p4, _ = settled_point(t, out, src, F_IN, t[-1] - 16 / F_IN, 16)
        # VCC's current over the last 40 input periods before enable returns
        vcc = charge(t, -rec.column("i(vvcc)") * 1e6)
        held = running_mean(t, vcc, 40 / F_IN, [T_FRAME_ON - 0.1e-9])[0]
        print(f"frame_settle_ns = {settle * 1e9:.6g}")
        print(f"frame_settled_in_record = {settled}")
        print(f"frame_p4_dbm = {p4:.6g}")
        print(f"frame_held_vcc_ua = {held:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
