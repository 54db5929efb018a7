#!/usr/bin/env python3
"""Wake-up bench: an always-on reference and two enable phases, each in its own ngspice run."""
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import MeasurementError, read_wrdata, settle_time, settled_point, sliding_fourth, wrap_degrees  # noqa: E402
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
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        records = dict(zip(decks, pool.map(lambda d: simulate(folder, d), decks.values())))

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
        sliding = sliding_fourth(t, out, src, F_IN, T_ENABLE, window_periods=4, step_periods=1)
        try:
            settle = settle_time(sliding, p4_ref, phase_ref, t_enable=T_ENABLE)
            settled = 1
        except MeasurementError:
            # Never settled inside the record: the record length is a lower bound and fails the row.
            settle, settled = t[-1] - T_ENABLE, 0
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


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
