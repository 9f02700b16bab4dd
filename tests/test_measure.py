import numpy as np
import pytest

from haawakefront import measure
from haawakefront.frame import DEMOD_ALONE, RF_DECODE, WAKE_PULSE, notch_points

STEP_US = 0.01


def write_table(path, columns):
    names = list(columns)
    time = columns[names[0]]
    lines = [" time " + " ".join(f"v({name})" for name in names[1:])]
    for row in range(len(time)):
        values = [time[row] * 1e-6] + [columns[name][row] for name in names[1:]]
        lines.append(" " + " ".join(f"{value:.7e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def frame_table(frame, dout_shift=(0.0, 0.0), rst_at=8.0, vldo_at=5.0, dout_override=None,
                widen=None, vldo_dip=None, vrect_peak=2.6, drop_pulse=None):
    """A run of the frame with a known answer; times are after PD release unless absolute."""
    time = np.arange(0.0, frame.stop_us + STEP_US / 2, STEP_US)
    points = np.array(notch_points(frame))
    notch = np.interp(time, points[:, 0], points[:, 1])
    release = frame.pd_release_us
    pdwave = (time < release).astype(float)
    vldo = np.where(time < release + vldo_at, 0.9 * np.clip((time - release) / vldo_at, 0, 1), 1.1)
    if vldo_dip is not None:
        start, stop, level = vldo_dip
        vldo = np.where((time >= start) & (time < stop), level, vldo)
    rst = np.where(time >= release + rst_at, vldo, 0.0)
    dout = np.full_like(time, 1.1)
    for index, pulse in enumerate(frame.pulses()):
        if drop_pulse == index:
            continue
        fall = pulse.fall_us + dout_shift[0]
        rise = pulse.rise_us + dout_shift[1]
        if widen and index in widen:
            rise += widen[index]
        dout[(time >= fall) & (time < rise)] = 0.0
    dout = np.where(time < release + vldo_at, 0.0, dout)
    if dout_override is not None:
        start, stop, level = dout_override
        dout = np.where((time >= start) & (time < stop), level, dout)
    vrect = np.full_like(time, 2.2)
    vrect[len(time) // 3] = vrect_peak
    return {"time": time, "notch": notch, "pdwave": pdwave, "dout": dout,
            "rst_n": rst, "vldo": vldo, "vrect": vrect}


BENCH_OF = {"rf_decode": "rf_decode", "demod_alone": "demod_frame", "wake_pulse": "wake_pulse"}


def run(tmp_path, frame=RF_DECODE, **kwargs):
    path = write_table(tmp_path / "run.dat", frame_table(frame, **kwargs))
    figures, _ = measure.measure(frame, measure.load_table(path, measure.COLUMNS[BENCH_OF[frame.name]]))
    return figures


# KNOWN ANSWERS

def test_clean_frame(tmp_path):
    figures = run(tmp_path)
    assert figures["bit_errors"] == 0
    assert figures["pw_error_us"] < 0.02
    assert figures["t_wake_us"] == pytest.approx(8.0, abs=0.02)
    assert figures["vldo_dev_pct"] < 0.01
    assert figures["vrect_max_v"] == pytest.approx(2.6)


def test_delay_alone_keeps_width(tmp_path):
    figures = run(tmp_path, dout_shift=(0.15, 0.15))
    assert figures["pw_error_us"] < 0.02
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("fall, rise, error", [(0.15, 0.05, 0.10), (0.05, 0.25, 0.20), (0.0, -0.2, 0.2)])
def test_edge_shifts_give_width_error(tmp_path, fall, rise, error):
    figures = run(tmp_path, dout_shift=(fall, rise))
    assert figures["pw_error_us"] == pytest.approx(error, abs=0.015)


@pytest.mark.parametrize("widen", [{1: 0.1, 3: 0.25}, {1: 0.25, 3: 0.1}])
def test_worst_pulse_in_either_order(tmp_path, widen):
    assert run(tmp_path, widen=widen)["pw_error_us"] == pytest.approx(0.25, abs=0.015)


@pytest.mark.parametrize("rst_at, vldo_at, wake", [(8.0, 5.0, 8.0), (6.0, 9.0, 9.0)])
def test_wake_is_the_later_event(tmp_path, rst_at, vldo_at, wake):
    assert run(tmp_path, rst_at=rst_at, vldo_at=vldo_at)["t_wake_us"] == pytest.approx(wake, abs=0.02)


def test_late_valid_demodulator_fails_wake(tmp_path):
    release = RF_DECODE.pd_release_us
    figures = run(tmp_path, dout_override=(RF_DECODE.delimiter_us - 1.0, release + 24.0, 1.1))
    assert figures["t_wake_us"] > 20.0
    assert figures["pw_error_us"] > 0.3


def test_demodulator_stuck_low_after_reset_fails_wake(tmp_path):
    release = RF_DECODE.pd_release_us
    figures = run(tmp_path, dout_override=(release + 8.0, release + 15.0, 0.0))
    assert figures["t_wake_us"] == pytest.approx(15.0, abs=0.05)


def test_swapped_payload_counts_two_errors(tmp_path):
    # data-1 shortened and the last data-0 lengthened, so the payload reads 0 1
    frame = RF_DECODE
    table = frame_table(frame)
    pulses = frame.pulses()
    time, dout = table["time"], table["dout"]
    dout[(time >= pulses[3].fall_us) & (time < pulses[3].rise_us)] = 1.1
    dout[(time >= pulses[3].fall_us - 3.0) & (time < pulses[3].rise_us - 3.0)] = 0.0
    dout[(time >= pulses[4].fall_us) & (time < pulses[4].rise_us)] = 1.1
    dout[(time >= pulses[4].fall_us + 2.0) & (time < pulses[4].rise_us + 2.0)] = 0.0
    path = write_table(tmp_path / "run.dat", table)
    figures, _ = measure.measure(frame, measure.load_table(path, measure.COLUMNS["rf_decode"]))
    assert figures["bit_errors"] == 2


def test_missed_pulse_errs_by_its_width(tmp_path):
    figures = run(tmp_path, drop_pulse=2)
    assert figures["pw_error_us"] == pytest.approx(3.1, abs=0.01)
    assert figures["bit_errors"] >= 1


def test_missed_delimiter_fails_every_symbol(tmp_path):
    figures = run(tmp_path, drop_pulse=0)
    assert figures["bit_errors"] == 5
    assert figures["pw_error_us"] == pytest.approx(12.5, abs=0.01)


def test_glitch_is_an_error(tmp_path):
    glitch = RF_DECODE.pulses()[2].rise_us + 2.0
    figures = run(tmp_path, dout_override=(glitch, glitch + 0.2, 0.0))
    assert figures["bit_errors"] >= 1


@pytest.mark.parametrize("width", [0.4, 1.7])
def test_unanswered_pulse_errs_by_its_width(tmp_path, width):
    running = {"frame": DEMOD_ALONE, "rst_at": 1.0, "vldo_at": 0.3}
    start = DEMOD_ALONE.delimiter_us - 3.0
    figures = run(tmp_path, dout_override=(start, start + width, 0.0), **running)
    assert figures["pw_error_us"] == pytest.approx(width, abs=0.015)


def test_vldo_dip_and_its_size(tmp_path):
    figures = run(tmp_path, vldo_dip=(40.0, 41.0, 1.05))
    assert figures["vldo_dev_pct"] == pytest.approx(100 * 0.05 / 1.1, rel=1e-3)
    figures = run(tmp_path, vldo_dip=(40.0, 41.0, 1.12))
    assert figures["vldo_dev_pct"] == pytest.approx(100 * 0.02 / 1.1, rel=1e-3)


def test_no_reset_release_is_no_pass(tmp_path):
    figures = run(tmp_path, rst_at=200.0)
    assert figures["bit_errors"] == 5
    assert figures["t_wake_us"] > 20.0


def test_short_frame_without_rtcal(tmp_path):
    running = {"frame": DEMOD_ALONE, "rst_at": 0.5, "vldo_at": 0.3}
    assert run(tmp_path, **running)["bit_errors"] == 0
    assert run(tmp_path, widen={2: -0.3}, **running)["bit_errors"] == 0
    assert run(tmp_path, widen={2: -1.8}, **running)["bit_errors"] == 1
    assert run(tmp_path, drop_pulse=2, **running)["bit_errors"] == 1


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.load_table(tmp_path / "absent.dat", measure.COLUMNS["rf_decode"])


def test_missing_column(tmp_path):
    table = frame_table(RF_DECODE)
    del table["vrect"]
    path = write_table(tmp_path / "run.dat", table)
    with pytest.raises(measure.MeasureError, match="vrect"):
        measure.load_table(path, measure.COLUMNS["rf_decode"])


def test_garbled_value(tmp_path):
    path = write_table(tmp_path / "run.dat", frame_table(RF_DECODE))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load_table(path, measure.COLUMNS["rf_decode"])


def test_truncated_run(tmp_path):
    table = {name: values[: len(values) // 2] for name, values in frame_table(RF_DECODE).items()}
    path = write_table(tmp_path / "run.dat", table)
    with pytest.raises(measure.MeasureError, match="before the frame's end"):
        measure.measure(RF_DECODE, measure.load_table(path, measure.COLUMNS["rf_decode"]))


def test_main_prints_no_figure_on_bad_input(tmp_path, capsys):
    (tmp_path / "run.dat").write_text("garbage\n")
    assert measure.main(["rf_decode", str(tmp_path / "run.dat")]) == 2
    out, err = capsys.readouterr()
    assert "=" not in out
    assert "measure:" in err


def test_main_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "run.dat", frame_table(RF_DECODE))
    assert measure.main(["rf_decode", str(path)]) == 0
    out, _ = capsys.readouterr()
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line and not line.startswith("#")]
    assert sorted(names) == sorted(["bit_errors", "pw_error_us", "t_wake_us", "vldo_dev_pct", "vrect_max_v"])


# FIELD-ON

def fieldon_table(release_at):
    time = np.arange(0.0, 40.0, STEP_US)
    vldo = np.clip(time / 10.0, 0, 1) * 1.1
    rst = np.where(time >= release_at, vldo, 0.0)
    return {"time": time, "rst_n": rst, "vldo": vldo, "vrect": np.full_like(time, 2.0)}


@pytest.mark.parametrize("release_at", [12.0, 31.0])
def test_fieldon_release_time(tmp_path, release_at):
    path = write_table(tmp_path / "run.dat", fieldon_table(release_at))
    figures, _ = measure.measure_fieldon(measure.load_table(path, measure.COLUMNS["fieldon"]))
    assert figures["t_por_us"] == pytest.approx(release_at, abs=0.02)


def test_fieldon_never_released(tmp_path):
    path = write_table(tmp_path / "run.dat", fieldon_table(100.0))
    figures, _ = measure.measure_fieldon(measure.load_table(path, measure.COLUMNS["fieldon"]))
    assert figures["t_por_us"] > 25.0


# WAKING INSIDE A NOTCH

def wake_pulse_table(rst_at):
    table = frame_table(WAKE_PULSE, rst_at=rst_at, vldo_at=3.0)
    lead = WAKE_PULSE.lead_pulses()[0]
    time = table["time"]
    rise = WAKE_PULSE.pd_release_us + rst_at
    table["dout"][(time >= max(rise, lead.fall_us)) & (time < lead.rise_us)] = 0.0
    return table


def test_wake_inside_notch_decodes_next_command(tmp_path):
    path = write_table(tmp_path / "run.dat", wake_pulse_table(rst_at=7.0))
    figures, notes = measure.measure(WAKE_PULSE, measure.load_table(path, measure.COLUMNS["wake_pulse"]))
    assert figures["bit_errors"] == 0
    assert figures["pw_error_us"] < 0.02
    assert any("into the notch" in note for note in notes)


@pytest.mark.parametrize("rst_at", [1.0, 16.0])
def test_wake_outside_notch_is_no_test(tmp_path, rst_at):
    path = write_table(tmp_path / "run.dat", wake_pulse_table(rst_at=rst_at))
    with pytest.raises(measure.MeasureError, match="does not test waking"):
        measure.measure(WAKE_PULSE, measure.load_table(path, measure.COLUMNS["wake_pulse"]))
