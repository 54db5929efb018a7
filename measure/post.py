import argparse
import math
import re
import sys

from .noise import added_phase_noise_dbc_hz, phase_sensitivity
from .records import read_wrdata
from .spectrum import (
    LOAD_OHMS,
    POINTS_PER_PERIOD,
    MeasurementError,
    harmonics,
    rejection_dbc,
    relative_phase_deg,
    settle_time,
    settled_point,
    sliding_fourth,
    successive_spread,
    whole_periods,
    worst_rejection,
)

HARMONIC_LABELS = {1: "f0", 2: "2f0", 3: "3f0", 5: "5f0"}


class Report:
    """Lines are held back until every figure is known, so a failed run prints none."""

    def __init__(self):
        self.lines = []

    def add(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
        self.lines.append(f"{name} = {value:.6g}")

    def show(self):
        print("\n".join(self.lines))


def on_record(record, action, *args, **kwargs):
    try:
        return action(*args, **kwargs)
    except MeasurementError as error:
        raise MeasurementError(f"{record.path}: {error}") from None


def last_window_start(record, f0, periods):
    return record.time[-1] - periods / f0


# HARMONICS BENCH
def run_harmonics(args):
    record = read_wrdata(args.record)
    f0 = args.fin
    v_out = record.signal(args.out, args.out_ref)
    v_in = record.signal(args.input, args.in_ref) if args.input else None
    supplies = [(record.column(column), volts) for column, volts in args.supply]

    held = whole_periods(args.t_start, record.time[-1], f0)
    fitting = held // args.periods
    count = args.windows or fitting
    if fitting < max(count, 1):
        held_exact = max((record.time[-1] - args.t_start) * f0, 0.0)
        raise MeasurementError(
            f"{record.path}: record holds {held_exact:.3f} input periods after "
            f"t_start = {args.t_start:.6g} s, {max(count, 1) * args.periods} needed"
        )

    starts = [args.t_start + index * args.periods / f0 for index in range(count)]
    measure = dict(periods=args.periods, points_per_period=args.points_per_period,
                   load=args.load)
    windows = [on_record(record, harmonics, record.time, v_out, f0, start, orders=5,
                         **measure) for start in starts]
    last = windows[-1]

    report = Report()
    report.add("p4_dbm", last.power_dbm(4))
    rejections = rejection_dbc(last)
    for order in (1, 2, 3, 5):
        report.add("rejection_dbc", rejections[order])
    for order in (1, 2, 3, 5):
        report.add(f"p{order}_dbm", last.power_dbm(order))
    for order in (1, 2, 3, 5):
        report.add(f"rejection_{HARMONIC_LABELS[order]}_dbc", rejections[order])
    worst_order, worst_value = worst_rejection(rejections)
    report.add("rejection_worst_dbc", worst_value)
    report.add("rejection_worst_order", worst_order)
    report.add("vout_dc_v", last.dc)

    if v_in is not None:
        inputs = [on_record(record, harmonics, record.time, v_in, f0, start, orders=1,
                            **measure) for start in starts]
        phases = [float(relative_phase_deg(out.phasors[4], inp.phasors[1]))
                  for out, inp in zip(windows, inputs)]
        report.add("p1_in_dbm", inputs[-1].power_dbm(1))
        report.add("phase4_deg", phases[-1])
    else:
        phases = [window.phase_deg(4) for window in windows]

    for window in windows:
        report.add("p4_window_dbm", window.power_dbm(4))
    if count > 1:
        spread = successive_spread([window.power_dbm(4) for window in windows], phases)
        report.add("p4_step_db", spread.step_db)
        report.add("phase4_step_deg", spread.step_deg)
        # the last two windows judge thermal settling of the main figures
        final_pair = successive_spread([window.power_dbm(4) for window in windows[-2:]], phases[-2:])
        report.add("p4_last_step_db", final_pair.step_db)
        report.add("phase4_last_step_deg", final_pair.step_deg)

    if supplies:
        watts = 0.0
        for current, volts in supplies:
            average = on_record(record, harmonics, record.time, current, f0, starts[-1],
                                orders=1, **measure).dc
            watts += abs(average * volts)
        report.add("pdc_mw", watts * 1e3)
        p4_watts = 10.0 ** (last.power_dbm(4) / 10.0) * 1e-3
        report.add("efficiency_pct", 100.0 * p4_watts / watts)

    report.add("windows", count)
    report.add("window_periods", args.periods)
    return report


# WAKE-UP BENCH
def run_wakeup(args):
    record = read_wrdata(args.record)
    reference = read_wrdata(args.reference)
    f0 = args.fin
    settings = dict(points_per_period=args.points_per_period, load=args.load)

    ref_out = reference.signal(args.out, args.out_ref)
    ref_in = reference.signal(args.input, args.in_ref)
    ref_start = args.ref_start
    if ref_start is None:
        ref_start = last_window_start(reference, f0, args.ref_periods)
    p4_ref, phase_ref = on_record(reference, settled_point, reference.time, ref_out,
                                  ref_in, f0, ref_start, args.ref_periods, **settings)

    v_out = record.signal(args.out, args.out_ref)
    v_in = record.signal(args.input, args.in_ref)
    t_begin = args.t_enable if args.t_start is None else args.t_start
    sliding = on_record(record, sliding_fourth, record.time, v_out, v_in, f0, t_begin,
                        window_periods=args.window_periods, **settings)
    settle = on_record(record, settle_time, sliding, p4_ref, phase_ref,
                       t_enable=args.t_enable, tol_db=args.tol_db,
                       tol_deg=args.tol_deg, min_hold=args.min_hold)

    final_start = last_window_start(record, f0, args.ref_periods)
    if final_start < args.t_enable + settle:
        raise MeasurementError(
            f"{record.path}: the last {args.ref_periods} periods begin before the "
            f"output settles at {args.t_enable + settle:.6g} s"
        )
    p4, phase = on_record(record, settled_point, record.time, v_out, v_in, f0,
                          final_start, args.ref_periods, **settings)

    report = Report()
    report.add("settle_ns", settle * 1e9)
    report.add("p4_dbm", p4)
    report.add("phase4_deg", phase)
    report.add("p4_ref_dbm", p4_ref)
    report.add("phase4_ref_deg", phase_ref)
    report.add("windows", len(sliding.t_end))
    return report


# PHASE SENSITIVITY AND NOISE
def run_sensitivity(args):
    points = []
    for path in (args.record_a, args.record_b):
        record = read_wrdata(path)
        start = args.t_start
        if start is None:
            start = last_window_start(record, args.fin, args.periods)
        points.append(on_record(
            record, settled_point, record.time, record.signal(args.out, args.out_ref),
            record.signal(args.input, args.in_ref), args.fin, start, args.periods,
            points_per_period=args.points_per_period, load=args.load))

    report = Report()
    report.add("sensitivity_rad_per_v",
               phase_sensitivity(points[0][1], points[1][1], args.dv))
    report.add("phase4_a_deg", points[0][1])
    report.add("phase4_b_deg", points[1][1])
    report.add("p4_a_dbm", points[0][0])
    report.add("p4_b_dbm", points[1][0])
    return report


def run_phase_noise(args):
    names = [name for name, _, _ in args.source]
    if len(set(names)) != len(names):
        raise MeasurementError("a node is given more than once")
    noise = [value for _, value, _ in args.source]
    gains = [value for _, _, value in args.source]

    report = Report()
    report.add("added_dbc_hz", added_phase_noise_dbc_hz(noise, gains))
    for name, value, gain in args.source:
        if value * gain != 0.0:
            label = re.sub(r"\W+", "_", name).strip("_").lower()
            report.add(f"added_{label}_dbc_hz", added_phase_noise_dbc_hz([value], [gain]))
    return report


# COMMAND LINE
def supply_entry(text):
    column, _, volts = text.rpartition(":")
    try:
        return column, float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected COLUMN:VOLTS, got '{text}'") from None


def source_entry(text):
    parts = text.rsplit(":", 2)
    try:
        name, noise, gain = parts[0], float(parts[1]), float(parts[2])
    except (IndexError, ValueError):
        raise argparse.ArgumentTypeError(
            f"expected NODE:V_PER_RTHZ:RAD_PER_V, got '{text}'") from None
    return name, noise, gain


def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"expected a positive whole number, got {text}")
    return value


def add_signals(parser, need_input):
    parser.add_argument("--out", required=True, help="output column, e.g. v(rf_out)")
    parser.add_argument("--out-ref", help="column subtracted from --out")
    parser.add_argument("--in", dest="input", required=need_input,
                        help="input column, e.g. v(rf_in)")
    parser.add_argument("--in-ref", help="column subtracted from --in")
    parser.add_argument("--points-per-period", type=positive_int,
                        default=POINTS_PER_PERIOD)
    parser.add_argument("--load", type=float, default=LOAD_OHMS, help="ohms")


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("harmonics", help="harmonics of a settled run")
    bench.add_argument("--record", required=True)
    bench.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    bench.add_argument("--t-start", type=float, required=True, help="seconds")
    bench.add_argument("--periods", type=positive_int, default=16,
                       help="input periods per window")
    bench.add_argument("--windows", type=positive_int,
                       help="back-to-back windows (default: all that fit)")
    bench.add_argument("--supply", type=supply_entry, action="append", default=[],
                       help="supply current column and its voltage, COLUMN:VOLTS")
    add_signals(bench, need_input=False)
    bench.set_defaults(run=run_harmonics)

    wake = commands.add_parser("wakeup", help="settle time after enable")
    wake.add_argument("--record", required=True)
    wake.add_argument("--reference", required=True, help="always-on run record")
    wake.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    wake.add_argument("--t-enable", type=float, required=True, help="seconds")
    wake.add_argument("--t-start", type=float, help="first window start (default: --t-enable)")
    wake.add_argument("--window-periods", type=positive_int, default=4)
    wake.add_argument("--ref-periods", type=positive_int, default=16)
    wake.add_argument("--ref-start", type=float,
                      help="reference window start (default: last --ref-periods)")
    wake.add_argument("--tol-db", type=float, default=1.0)
    wake.add_argument("--tol-deg", type=float, default=10.0)
    wake.add_argument("--min-hold", type=positive_int, default=20,
                      help="windows in tolerance needed to trust the settle time")
    add_signals(wake, need_input=True)
    wake.set_defaults(run=run_wakeup)

    step = commands.add_parser("sensitivity", help="4f0 phase change per volt on a node")
    step.add_argument("--record-a", required=True)
    step.add_argument("--record-b", required=True)
    step.add_argument("--dv", type=float, required=True, help="node b less node a, volts")
    step.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    step.add_argument("--t-start", type=float, help="seconds (default: last --periods)")
    step.add_argument("--periods", type=positive_int, default=16)
    add_signals(step, need_input=True)
    step.set_defaults(run=run_sensitivity)

    noise = commands.add_parser("phase-noise", help="added phase noise from bias noise")
    noise.add_argument("--source", type=source_entry, action="append", required=True,
                       help="NODE:V_PER_RTHZ:RAD_PER_V, once per node")
    noise.set_defaults(run=run_phase_noise)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        report = args.run(args)
    except ValueError as error:
        print(f"measure.post {args.command}: error: {error}", file=sys.stderr)
        return 1
    report.show()
    return 0


if __name__ == "__main__":
    sys.exit(main())
