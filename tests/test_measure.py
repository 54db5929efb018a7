import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    MeasurementError,
    RecordError,
    added_phase_noise_dbc_hz,
    harmonics,
    phase_sensitivity,
    read_wrdata,
    rejection_dbc,
    settle_time,
    settled_point,
    sliding_fourth,
    successive_spread,
    to_dbm,
    worst_rejection,
    wrap_degrees,
)
from measure.post import main  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 19.625e9
PERIOD = 1.0 / F0


# HELPERS
def uneven_time(stop, seed=7, shortest=0.05e-12, longest=0.25e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[: np.searchsorted(time, stop) + 1]


def tones(time, amplitudes, phases_deg, offset=0.0, f0=F0):
    signal = np.full_like(time, offset)
    for order, amplitude in amplitudes.items():
        signal += amplitude * np.cos(2 * np.pi * order * f0 * time
                                     + np.radians(phases_deg[order]))
    return signal


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    table = np.column_stack([time] + list(columns.values()))
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def parse(text):
    values = {}
    for line in text.strip().splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# SPECTRUM
AMPLITUDES = {1: 0.021, 2: 0.047, 3: 0.0093, 4: math.sqrt(2 * 50 * 1e-3), 5: 0.0041}
PHASES = {1: 12.0, 2: -63.0, 3: 141.0, 4: -152.0, 5: 77.0}


def test_multitone_on_uneven_grid():
    time = uneven_time(30 * PERIOD)
    signal = tones(time, AMPLITUDES, PHASES, offset=0.8)
    result = harmonics(time, signal, F0, t_start=3.3 * PERIOD, periods=16)

    assert result.power_dbm(4) == pytest.approx(0.0, abs=1e-3)
    assert result.dc == pytest.approx(0.8, abs=1e-6)
    for order in range(1, 6):
        assert result.amplitude(order) == pytest.approx(AMPLITUDES[order], rel=1e-4)
        assert result.power_dbm(order) == pytest.approx(
            20 * math.log10(AMPLITUDES[order]) + 10, abs=1e-3)
        assert result.phase_deg(order) == pytest.approx(PHASES[order], abs=0.01)


def test_phase_refers_to_time_zero():
    time = uneven_time(30 * PERIOD)
    signal = tones(time, {4: 0.2}, {4: 33.0})
    for start in (0.0, 2.37 * PERIOD, 9.81 * PERIOD):
        result = harmonics(time, signal, F0, start, 8)
        assert result.phase_deg(4) == pytest.approx(33.0, abs=0.01)


def test_dbm_of_known_amplitude():
    assert to_dbm(1.0) == pytest.approx(10.0)
    assert to_dbm(math.sqrt(0.1), load=100.0) == pytest.approx(-3.0103, abs=1e-4)


def test_wrap_degrees_range():
    assert wrap_degrees(180.0) == 180.0
    assert wrap_degrees(-180.0) == 180.0
    assert wrap_degrees(190.0) == pytest.approx(-170.0)
    assert wrap_degrees(-540.0) == 180.0
    assert wrap_degrees(721.0) == pytest.approx(1.0)


def test_rejection_and_worst_in_both_orders():
    time = uneven_time(20 * PERIOD)
    amplitudes = {1: 0.01, 2: 0.03, 3: 0.002, 4: 0.3, 5: 0.001}
    result = harmonics(time, tones(time, amplitudes, PHASES), F0, 0.0, 16)
    rejections = rejection_dbc(result)
    assert rejections[1] == pytest.approx(20 * math.log10(30), abs=1e-3)
    assert rejections[2] == pytest.approx(20.0, abs=1e-3)
    assert worst_rejection(rejections) == (2, pytest.approx(20.0, abs=1e-3))

    assert worst_rejection({1: 31.0, 3: 25.0}) == (3, 25.0)
    assert worst_rejection({1: 25.0, 3: 31.0}) == (1, 25.0)
    assert worst_rejection({2: -4.0, 5: 12.0}) == (2, -4.0)
    assert worst_rejection({2: 12.0, 5: -4.0}) == (5, -4.0)


def test_short_record_is_refused():
    time = uneven_time(10 * PERIOD)
    signal = tones(time, {4: 0.3}, {4: 0.0})
    harmonics(time, signal, F0, 0.0, 9)
    with pytest.raises(MeasurementError, match="input periods"):
        harmonics(time, signal, F0, 2 * PERIOD, 9)
    with pytest.raises(MeasurementError, match="before the record"):
        harmonics(time, signal, F0, -PERIOD, 2)


# PUSH-PUSH
def exponential(volts):
    return 1e-3 * np.exp(volts / 0.2)


def test_balun_sign_odd_harmonics():
    """A push-push pair cancels odd harmonics only when driven in antiphase."""
    time = uneven_time(20 * PERIOD)
    drive = 0.3 * np.cos(2 * np.pi * F0 * time)
    ratio = 0.3 / 0.2

    antiphase = harmonics(time, exponential(drive) + exponential(-drive), F0, 0.0, 16)
    in_phase = harmonics(time, exponential(drive) + exponential(drive), F0, 0.0, 16)

    for order in (2, 4):
        expected = 2 * 1e-3 * 2 * iv(order, ratio)
        assert antiphase.amplitude(order) == pytest.approx(expected, rel=1e-4)
        assert in_phase.amplitude(order) == pytest.approx(expected, rel=1e-4)
    for order in (1, 3, 5):
        assert in_phase.amplitude(order) == pytest.approx(
            2 * 1e-3 * 2 * iv(order, ratio), rel=1e-4)
        assert antiphase.amplitude(order) < 1e-9

    good = rejection_dbc(antiphase)
    bad = rejection_dbc(in_phase)
    assert min(good[1], good[3], good[5]) > 100
    assert bad[1] == pytest.approx(20 * math.log10(iv(4, ratio) / iv(1, ratio)), abs=1e-3)
    assert worst_rejection(bad)[0] == 1
    assert worst_rejection(good)[0] == 2


def test_balun_sign_second_stage():
    """Swapping the second stage's balun lets 2f0 through."""
    time = uneven_time(20 * PERIOD)
    doubled = 0.3 * np.cos(2 * np.pi * 2 * F0 * time)
    ratio = 0.3 / 0.2

    right = harmonics(time, exponential(doubled) + exponential(-doubled), F0, 0.0, 16)
    swapped = harmonics(time, exponential(doubled) + exponential(doubled), F0, 0.0, 16)

    assert right.amplitude(4) == pytest.approx(2 * 1e-3 * 2 * iv(2, ratio), rel=1e-4)
    assert rejection_dbc(right)[2] > 100
    assert rejection_dbc(swapped)[2] == pytest.approx(
        20 * math.log10(iv(2, ratio) / iv(1, ratio)), abs=1e-3)
    assert worst_rejection(rejection_dbc(swapped))[0] == 2


# SLIDING WINDOWS
def test_sliding_relative_phase():
    time = uneven_time(24 * PERIOD, shortest=0.1e-12)
    input_phase = 17.0
    shift = 37.0
    v_in = tones(time, {1: 0.3}, {1: input_phase})
    v_out = tones(time, {4: 0.25, 1: 0.02}, {4: 4 * input_phase + shift, 1: 50.0})
    sliding = sliding_fourth(time, v_out, v_in, F0, t_start=1.5 * PERIOD,
                             window_periods=4)

    assert len(sliding.t_end) == 19
    assert sliding.t_end[0] == pytest.approx(5.5 * PERIOD)
    assert sliding.t_end[1] - sliding.t_end[0] == pytest.approx(PERIOD)
    assert np.allclose(sliding.p4_dbm, to_dbm(0.25), atol=1e-3)
    assert np.allclose(sliding.phase_deg, shift, atol=0.01)

    p4, phase = settled_point(time, v_out, -v_in, F0, 0.0, 16)
    assert p4 == pytest.approx(to_dbm(0.25), abs=1e-3)
    assert phase == pytest.approx(shift, abs=0.01)


def wakeup_waveforms(phase_of, time, amplitude=0.25, input_phase=17.0, shift=-40.0):
    v_in = tones(time, {1: 0.3}, {1: input_phase})
    theta = np.radians(4 * input_phase + shift + phase_of(time))
    v_out = amplitude * np.cos(2 * np.pi * 4 * F0 * time + theta)
    return v_out, v_in


ENABLE = 1e-9


def phase_ramp(start=100.0, duration=95 * PERIOD):
    def phase(time):
        progress = np.clip((time - ENABLE) / duration, 0.0, 1.0)
        return start * (1.0 - progress)
    return phase


def test_settle_time_of_phase_ramp():
    time = uneven_time(ENABLE + 140 * PERIOD, shortest=0.1e-12)
    v_out, v_in = wakeup_waveforms(phase_ramp(), time)
    v_out[time < ENABLE] = 0.0
    sliding = sliding_fourth(time, v_out, v_in, F0, t_start=0.0, window_periods=4)

    # The ramp is within 10 deg from 85.5 periods after enable on. Windows
    # from enable are centred on whole periods, so the first good one is
    # centred at 86 and ends at 88. Windows from an earlier start are centred
    # a quarter period later, so the first good one ends at 87.75.
    aligned = sliding_fourth(time, v_out, v_in, F0, t_start=ENABLE, window_periods=4)
    assert settle_time(aligned, to_dbm(0.25), -40.0, t_enable=ENABLE) == pytest.approx(
        88 * PERIOD, abs=0.01 * PERIOD)

    early = sliding_fourth(time, v_out, v_in, F0, t_start=ENABLE - 19.25 * PERIOD,
                           window_periods=4)
    assert settle_time(early, to_dbm(0.25), -40.0, t_enable=ENABLE) == pytest.approx(
        87.75 * PERIOD, abs=0.01 * PERIOD)


def test_settle_waits_for_last_excursion():
    def dip(time):
        return np.where((time > ENABLE + 60 * PERIOD) & (time < ENABLE + 70 * PERIOD),
                        30.0, 0.0)

    time = uneven_time(ENABLE + 120 * PERIOD, shortest=0.1e-12)
    v_out, v_in = wakeup_waveforms(dip, time)
    sliding = sliding_fourth(time, v_out, v_in, F0, t_start=ENABLE, window_periods=4)
    settle = settle_time(sliding, to_dbm(0.25), -40.0, t_enable=ENABLE)
    assert 70 * PERIOD < settle <= 75 * PERIOD


def test_settle_never_and_too_short():
    time = uneven_time(ENABLE + 60 * PERIOD, shortest=0.1e-12)
    v_out, v_in = wakeup_waveforms(lambda t: np.zeros_like(t), time, amplitude=0.2)
    sliding = sliding_fourth(time, v_out, v_in, F0, t_start=ENABLE, window_periods=4)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(sliding, to_dbm(0.25), -40.0, t_enable=ENABLE)
    assert settle_time(sliding, to_dbm(0.2) + 0.9, -40.0 + 9.0,
                       t_enable=ENABLE) == pytest.approx(4 * PERIOD)

    late = ENABLE + 50 * PERIOD
    v_out[time < late] *= 0.5
    sliding = sliding_fourth(time, v_out, v_in, F0, t_start=ENABLE, window_periods=4)
    with pytest.raises(MeasurementError, match="too short"):
        settle_time(sliding, to_dbm(0.2), -40.0, t_enable=ENABLE)


def test_successive_spread_both_orders():
    forward = successive_spread([0.0, 0.5, 0.2], [179.0, -179.0, 178.0])
    backward = successive_spread([0.2, 0.5, 0.0], [178.0, -179.0, 179.0])
    for spread in (forward, backward):
        assert spread.step_db == pytest.approx(0.5)
        assert spread.step_deg == pytest.approx(3.0)
        assert spread.range_db == pytest.approx(0.5)
        assert spread.range_deg == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        successive_spread([0.0], [0.0])


# PHASE NOISE
def test_two_node_phase_noise():
    added = added_phase_noise_dbc_hz([10e-9, 5e-9], [0.2, 0.4])
    assert added == pytest.approx(10 * math.log10(8e-18 / 2), abs=1e-9)
    assert added == pytest.approx(-173.979, abs=1e-3)
    assert added_phase_noise_dbc_hz([10e-9], [0.2]) == pytest.approx(
        added - 10 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasurementError):
        added_phase_noise_dbc_hz([1e-9, 2e-9], [0.1])


def test_sensitivity_wraps():
    assert phase_sensitivity(175.0, -175.0, 0.01) == pytest.approx(math.radians(10) / 0.01)
    assert phase_sensitivity(-175.0, 175.0, 0.01) == pytest.approx(-math.radians(10) / 0.01)
    assert phase_sensitivity(20.0, 25.0, -0.005) == pytest.approx(-math.radians(5) / 0.005)
    with pytest.raises(MeasurementError):
        phase_sensitivity(0.0, 1.0, 0.0)


# RECORDS
def test_read_record(tmp_path):
    time = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12])
    path = write_wrdata(tmp_path / "ok.txt", time,
                        {"v(rf_out)": np.arange(5.0), "v(rf_in)": -np.arange(5.0)})
    record = read_wrdata(path)
    assert record.names == ["time", "v(rf_out)", "v(rf_in)"]
    assert list(record.time) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(record.column("V(RF_OUT)")) == [0.0, 2.0, 3.0, 4.0]
    assert list(record.signal("v(rf_out)", "v(rf_in)")) == [0.0, 4.0, 6.0, 8.0]
    with pytest.raises(RecordError, match=r"ok\.txt: no column 'v\(lo\)'"):
        record.column("v(lo)")


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match=r"absent\.txt: record file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_file():
    with pytest.raises(RecordError, match=r"garbled\.txt: line 9 holds '1\.1536#IND\+00'"):
        read_wrdata(CASES / "garbled.txt")


@pytest.mark.parametrize("mangle, message", [
    (lambda lines: lines[:-1] + [lines[-1][:20]], "has 2 columns, header has 3"),
    (lambda lines: lines[1:], "expected column names"),
    (lambda lines: lines[:5] + [lines[2]] + lines[5:], "time goes backwards at line 6"),
    (lambda lines: [lines[0] + " time"] + [line + " 0.0" for line in lines[1:]],
     "repeated column names"),
    (lambda lines: lines[:1], "fewer than two data lines"),
    (lambda lines: [], "file is empty"),
])
def test_bad_files(tmp_path, mangle, message):
    lines = (CASES / "truncated.txt").read_text().splitlines()[:12]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(mangle(lines)) + "\n")
    with pytest.raises(RecordError, match="bad.txt: .*" + message):
        read_wrdata(path)


def test_truncated_record():
    record = read_wrdata(CASES / "truncated.txt")
    with pytest.raises(MeasurementError, match="1.4.. input periods .* 4 needed"):
        harmonics(record.time, record.column("v(rf_out)"), F0, 0.0, 4)


# COMMAND LINE
def harmonics_record(tmp_path, periods=40):
    time = uneven_time(periods * PERIOD)
    columns = {
        "v(rf_out)": tones(time, AMPLITUDES, PHASES, offset=1.1),
        "v(rf_in)": tones(time, {1: 0.3}, {1: -20.0}),
        "i(vcc)": np.full_like(time, -10e-3),
        "i(vddd)": np.full_like(time, -0.5e-3),
    }
    return write_wrdata(tmp_path / "harmonics.txt", time, columns)


def test_cli_harmonics(tmp_path, capsys):
    path = harmonics_record(tmp_path)
    code = main(["harmonics", "--record", str(path), "--fin", str(F0),
                 "--t-start", str(5 * PERIOD), "--periods", "8", "--out", "v(rf_out)",
                 "--in", "v(rf_in)", "--supply", "i(vcc):2.85", "--supply", "i(vddd):1.2"])
    assert code == 0
    values = parse(capsys.readouterr().out)

    assert values["p4_dbm"] == [pytest.approx(0.0, abs=1e-3)]
    expected = sorted(-20 * math.log10(AMPLITUDES[order]) - 10 for order in (1, 2, 3, 5))
    assert sorted(values["rejection_dbc"]) == pytest.approx(expected, abs=1e-3)
    assert values["rejection_worst_order"] == [2]
    assert values["windows"] == [4]
    assert len(values["p4_window_dbm"]) == 4
    assert values["p4_step_db"][0] < 1e-3
    assert values["phase4_deg"] == [pytest.approx(wrap_degrees(-152.0 + 80.0), abs=0.01)]
    assert values["pdc_mw"] == [pytest.approx(28.5 + 0.6, rel=1e-6)]
    assert values["efficiency_pct"] == [pytest.approx(100 * 1e-3 / 29.1e-3, rel=1e-4)]


def test_cli_truncated_fails(capsys):
    code = main(["harmonics", "--record", str(CASES / "truncated.txt"), "--fin", str(F0),
                 "--t-start", "0", "--periods", "4", "--out", "v(rf_out)"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "truncated.txt: record holds 1.4" in captured.err


def test_cli_missing_column_fails(tmp_path, capsys):
    path = harmonics_record(tmp_path, periods=12)
    code = main(["harmonics", "--record", str(path), "--fin", str(F0), "--t-start", "0",
                 "--out", "v(lo_out)"])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "no column 'v(lo_out)'" in captured.err


def test_cli_wakeup(tmp_path, capsys):
    time = uneven_time(ENABLE + 140 * PERIOD, shortest=0.1e-12)
    v_out, v_in = wakeup_waveforms(phase_ramp(), time)
    v_out[time < ENABLE] = 0.0
    record = write_wrdata(tmp_path / "wake.txt", time, {"v(rf_out)": v_out, "v(rf_in)": v_in})
    v_out, v_in = wakeup_waveforms(lambda t: np.zeros_like(t), time)
    reference = write_wrdata(tmp_path / "on.txt", time, {"v(rf_out)": v_out, "v(rf_in)": v_in})

    code = main(["wakeup", "--record", str(record), "--reference", str(reference),
                 "--fin", str(F0), "--t-enable", str(ENABLE),
                 "--out", "v(rf_out)", "--in", "v(rf_in)"])
    assert code == 0
    values = parse(capsys.readouterr().out)
    assert values["settle_ns"] == [pytest.approx(88 * PERIOD * 1e9, abs=1e-3)]
    assert values["p4_dbm"] == [pytest.approx(to_dbm(0.25), abs=1e-3)]
    assert values["phase4_ref_deg"] == [pytest.approx(-40.0, abs=0.01)]


def test_cli_sensitivity_and_phase_noise(tmp_path, capsys):
    time = uneven_time(20 * PERIOD, shortest=0.1e-12)
    paths = []
    for name, shift in (("a.txt", 178.0), ("b.txt", -176.0)):
        v_out, v_in = wakeup_waveforms(lambda t: np.zeros_like(t), time, shift=shift)
        paths.append(write_wrdata(tmp_path / name, time,
                                  {"v(rf_out)": v_out, "v(rf_in)": v_in}))
    assert main(["sensitivity", "--record-a", str(paths[0]), "--record-b", str(paths[1]),
                 "--dv", "0.02", "--fin", str(F0), "--out", "v(rf_out)",
                 "--in", "v(rf_in)"]) == 0
    values = parse(capsys.readouterr().out)
    assert values["sensitivity_rad_per_v"] == [
        pytest.approx(math.radians(6.0) / 0.02, rel=1e-3)]

    assert main(["phase-noise", "--source", "v(vb1):10e-9:0.2",
                 "--source", "vb2:5e-9:0.4"]) == 0
    values = parse(capsys.readouterr().out)
    assert values["added_dbc_hz"] == [pytest.approx(-173.979, abs=1e-3)]
    assert values["added_v_vb1_dbc_hz"] == [pytest.approx(-176.990, abs=1e-3)]


def test_module_entry_point():
    result = subprocess.run(
        [sys.executable, "-m", "measure.post", "phase-noise", "--source", "vb:1e-9:1.0"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0
    assert result.stdout.strip() == "added_dbc_hz = -183.01\nadded_vb_dbc_hz = -183.01"
