# ==============================================================================
#  test_waves.py   numpy waveform measurements and the pulse post script
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from witrail import waves

CASE_DIR    = CASES / "waves"
POST_SCRIPT = ROOT / "benches" / "pulse_post.py"

VDDH  = 1.2
VDDL  = 0.8
STEP  = 1e-12
END   = 19e-9
NUDGE = 1e-6

# 50 % points of the two IN rises, and the edge and width of both pulses
FIRST  = 1.1e-9
SECOND = 11.1e-9
EDGE   = 0.2e-9
WIDTH  = 2e-9

# Start of the before window, 3 ns after the conditioning pulse falls
QUIET = FIRST + WIDTH + waves.LATE

# Crossings of the measured pulse of the hand-made ramp in converted/pulse_raw.txt, in s
HAND_IN_RISE  = 11.0e-9 + 0.2e-9 * (0.4 / 0.8)
HAND_IN_FALL  = 13.0e-9 + 0.2e-9 * (0.4 / 0.8)
HAND_OUT_RISE = 11.5e-9 + 0.15e-9 * (0.6 / 0.9)
HAND_OUT_FALL = 13.9e-9 + 0.3e-9 * (0.6 / 1.2)


# ------------------------------------------------------------------------------
#  Waveform builders
# ------------------------------------------------------------------------------

def trapezoid(time, middle, edge, width, top):
    """0 to top and back over linear edges, with 50 % points at middle and middle + width."""
    rise = np.clip((time - middle) / edge + 0.5, 0.0, 1.0)
    fall = np.clip((time - middle - width) / edge + 0.5, 0.0, 1.0)
    return top * (rise - fall)


def stimulus(top=VDDL):
    time = np.arange(0.0, END + STEP / 2, STEP)
    return time, trapezoid(time, FIRST, EDGE, WIDTH, top) + trapezoid(time, SECOND, EDGE, WIDTH, top)


def output(time, rise_delay=0.5e-9, fall_delay=0.7e-9, top=VDDH, floor=0.0, conditioning=(0.3e-9, 0.4e-9)):
    """OUT of both pulses, the measured one lagging IN by the two delays and then settling to floor."""
    first_rise, first_fall = conditioning
    wave = trapezoid(time, FIRST + first_rise, 0.1e-9, WIDTH + first_fall - first_rise, VDDH)
    middle = SECOND + rise_delay
    width = WIDTH + fall_delay - rise_delay
    wave += trapezoid(time, middle, 0.1e-9, width, top)
    wave[time > middle + width + 0.1e-9] = floor
    return wave


def write_raw(path, vectors):
    """Binary raw file in ngspice's layout, one real plot."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def pulse_vectors(time, wave_in, wave_out):
    return {"time": time, "v(in)": wave_in, "v(out)": wave_out,
            "v(vddh)": np.full_like(time, VDDH), "v(vddl)": np.full_like(time, VDDL)}


def case_folder(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copyfile(CASE_DIR / name / "pulse_raw.txt", folder / "pulse.raw")
    shutil.copyfile(CASE_DIR / name / "run_log.txt", folder / "run.log")
    return folder


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST_SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def printed(result):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines() if "=" in line}


def measure(time, wave_in, wave_out):
    return waves.measure_pulse(time, wave_in, wave_out, VDDL, VDDH)


# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------

def test_hand_ramp_delay():
    raw = waves.read_raw(CASE_DIR / "converted" / "pulse_raw.txt")
    pulse = measure(raw["time"], raw["v(in)"], raw["v(out)"])
    assert (pulse.in_rise, pulse.in_fall) == pytest.approx((HAND_IN_RISE, HAND_IN_FALL), abs=1e-18)
    assert (pulse.out_rise, pulse.out_fall) == pytest.approx((HAND_OUT_RISE, HAND_OUT_FALL), abs=1e-18)
    assert pulse.delay_rise == pytest.approx(HAND_OUT_RISE - HAND_IN_RISE, abs=1e-18)
    assert pulse.delay_fall == pytest.approx(HAND_OUT_FALL - HAND_IN_FALL, abs=1e-18)
    assert pulse.delay == pytest.approx(0.95e-9, abs=1e-18)
    assert pulse.width_error == pytest.approx(0.45e-9, abs=1e-18)
    assert pulse.converted == 1


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("past, found", [(NUDGE, True), (-NUDGE, False)])
def test_half_levels_just_past(rising, past, found):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    for level in (0.5 * VDDL, 0.5 * VDDH):
        if rising:
            wave = np.array([0.0, 0.0, level + past, level + past])
        else:
            wave = np.array([2 * level, 2 * level, level - past, level - past])
        crossing = waves.crossing(time, wave, level, rising)
        assert (crossing is not None) == found
        if found:
            assert 1e-9 < crossing <= 2e-9
        assert waves.crossing(time, wave, level, not rising) is None


def test_sample_on_level_counts_once():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    times, rises = waves.crossings(time, np.array([0.0, 0.0, 0.6, 1.2]), 0.6)
    assert list(times) == [2e-9]
    assert list(rises) == [True]


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_edges_in_both_orders(order):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    if order == "rise first":
        wave = np.array([0.0, 0.0, 1.2, 0.0, 0.0])
        expected = (1.5e-9, 2.5e-9)
    else:
        wave = np.array([1.2, 1.2, 0.0, 1.2, 1.2])
        expected = (2.5e-9, 1.5e-9)
    rise = waves.crossing(time, wave, 0.6, True)
    fall = waves.crossing(time, wave, 0.6, False)
    assert (rise, fall) == pytest.approx(expected, abs=1e-18)


def test_crossing_by_number():
    time = np.arange(7) * 1e-9
    wave = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 0.0, 0.0])
    assert waves.crossing(time, wave, 0.6, True, 1) == pytest.approx(0.5e-9, abs=1e-18)
    assert waves.crossing(time, wave, 0.6, True, 2) == pytest.approx(3.5e-9, abs=1e-18)
    assert waves.crossing(time, wave, 0.6, False, 2) == pytest.approx(4.5e-9, abs=1e-18)
    assert waves.crossing(time, wave, 0.6, True, 3) is None


@pytest.mark.parametrize("past, found", [(-NUDGE, True), (NUDGE, False)])
def test_crossing_start_just_past_a_sample(past, found):
    time = np.arange(5) * 1e-9
    wave = np.array([0.0, 0.0, 1.2, 1.2, 1.2])
    crossing = waves.crossing(time, wave, 0.6, True, start=1e-9 + past * 1e-9)
    assert (crossing is not None) == found
    if found:
        assert crossing == pytest.approx(1.5e-9, abs=1e-18)


def test_crossing_count_starts_again_at_start():
    time = np.arange(7) * 1e-9
    wave = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 0.0, 0.0])
    assert waves.crossing(time, wave, 0.6, True, start=2.5e-9) == pytest.approx(3.5e-9, abs=1e-18)
    assert waves.crossing(time, wave, 0.6, True, 2, start=2.5e-9) is None
    assert waves.crossing(time, wave, 0.6, True, start=6e-9) is None


# ------------------------------------------------------------------------------
#  Pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("conditioning", [(0.2e-9, 0.3e-9), (1.0e-9, 0.2e-9)])
def test_second_pulse_is_measured(conditioning):
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, 0.6e-9, 0.7e-9, conditioning=conditioning))
    assert pulse.in_rise == pytest.approx(SECOND, abs=1e-15)
    assert pulse.in_fall == pytest.approx(SECOND + WIDTH, abs=1e-15)
    assert pulse.delay_rise == pytest.approx(0.6e-9, abs=1e-15)
    assert pulse.delay_fall == pytest.approx(0.7e-9, abs=1e-15)
    assert pulse.width_error == pytest.approx(0.1e-9, abs=1e-15)
    assert pulse.converted == 1


@pytest.mark.parametrize("first, second", [((0.3e-9, 0.9e-9), (0.6e-9, 0.7e-9)),
                                           ((0.6e-9, 0.7e-9), (0.3e-9, 0.9e-9))])
def test_worse_pulse_is_reported_in_both_orders(first, second):
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, *second, conditioning=first))
    assert pulse.first.delay_rise == pytest.approx(first[0], abs=1e-15)
    assert pulse.first.delay_fall == pytest.approx(first[1], abs=1e-15)
    assert pulse.worst_delay == pytest.approx(0.9e-9, abs=1e-15)
    assert pulse.worst_width_error == pytest.approx(0.6e-9, abs=1e-15)


def test_first_pulse_crossings_stop_at_the_second_pulse():
    # OUT stays low through the first pulse, so no edge of the second pulse
    # may be taken for the first pulse's
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[time < SECOND] = 0.0
    pulse = measure(time, wave_in, wave_out)
    assert pulse.first.out_rise is None and pulse.first.out_fall is None
    assert pulse.both_edges and not pulse.every_edge
    assert pulse.worst_delay is None and pulse.worst_width_error is None


def test_crossing_stop_just_past():
    time = np.arange(0.0, 4e-9, STEP)
    wave = trapezoid(time, 2e-9, 0.1e-9, 1e-9, 1.0)
    assert waves.crossing(time, wave, 0.5, True, stop=2e-9 + NUDGE * 1e-9) == pytest.approx(2e-9, abs=1e-15)
    assert waves.crossing(time, wave, 0.5, True, stop=2e-9 - 1e-15) is None


def test_only_first_pulse_converts():
    time, wave_in = stimulus()
    wave_out = output(time, top=0.0)
    pulse = measure(time, wave_in, wave_out)
    assert waves.crossing(time, wave_out, 0.5 * VDDH, True) is not None
    assert pulse.out_rise is None and pulse.out_fall is None
    assert pulse.converted == 0
    assert pulse.delay is None


def test_missed_conditioning_pulse_does_not_convert():
    # the first pulse after a long idle is a real pulse, so missing it fails
    # conversion even though the measured pulse has both edges
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[time < SECOND] = 0.0
    pulse = measure(time, wave_in, wave_out)
    assert pulse.delay == pytest.approx(0.7e-9, abs=1e-15)
    assert pulse.converted == 0


def test_conditioning_pulse_just_past_the_high_level():
    time, wave_in = stimulus()
    for scale, converted in ((0.91, 1), (0.89, 0)):
        wave_out = output(time)
        first = time < SECOND
        wave_out[first] = np.minimum(wave_out[first], scale * VDDH)
        assert measure(time, wave_in, wave_out).converted == converted


def test_first_pulse_left_high_does_not_convert():
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[(time > FIRST + 1e-9) & (time < SECOND + 1e-9)] = VDDH
    pulse = measure(time, wave_in, wave_out)
    assert pulse.out_rise is None
    assert pulse.out_fall is not None
    assert pulse.converted == 0


def test_one_input_pulse_is_not_measured():
    time, wave_in = stimulus()
    wave_in[time > SECOND - 1e-9] = 0.0
    pulse = measure(time, wave_in, output(time))
    assert pulse.in_rise is None and pulse.in_fall is None
    assert not pulse.both_edges
    assert pulse.converted == 0


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.5e-9, 0.9e-9), (0.9e-9, 0.5e-9)])
def test_slower_edge_in_both_orders(rise_delay, fall_delay):
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, rise_delay, fall_delay))
    assert pulse.delay_rise == pytest.approx(rise_delay, abs=1e-15)
    assert pulse.delay_fall == pytest.approx(fall_delay, abs=1e-15)
    assert pulse.delay == pytest.approx(0.9e-9, abs=1e-15)
    assert pulse.width_error == pytest.approx(fall_delay - rise_delay, abs=1e-15)
    assert pulse.converted == 1


def test_output_falling_first_does_not_convert():
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, VDDH - output(time))
    assert pulse.both_edges
    assert pulse.out_fall < pulse.out_rise
    assert pulse.converted == 0


def test_never_falls():
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[time > SECOND + 1e-9] = VDDH
    pulse = measure(time, wave_in, wave_out)
    assert pulse.out_rise is not None
    assert pulse.out_fall is None
    assert pulse.converted == 0
    assert pulse.delay is None
    assert pulse.width_error is None


@pytest.mark.parametrize("past, converted", [(NUDGE, 1), (-NUDGE, 0)])
def test_high_level_just_past(past, converted):
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, top=0.9 * VDDH + past))
    assert pulse.both_edges
    assert pulse.converted == converted


@pytest.mark.parametrize("past, converted", [(-NUDGE, 1), (NUDGE, 0)])
def test_low_level_before_just_past(past, converted):
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[(time > 8e-9) & (time < 8.2e-9)] = 0.1 * VDDH + past
    assert measure(time, wave_in, wave_out).converted == converted


@pytest.mark.parametrize("end, converted", [(QUIET - 2 * STEP, 1), (QUIET + 2 * STEP, 0)])
def test_before_window_start(end, converted):
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[(time > FIRST + 1e-9) & (time < end)] = VDDH
    assert measure(time, wave_in, wave_out).converted == converted


@pytest.mark.parametrize("past, converted", [(-NUDGE, 1), (NUDGE, 0)])
def test_low_level_after_just_past(past, converted):
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, floor=0.1 * VDDH + past))
    assert pulse.both_edges
    assert pulse.converted == converted


# OUT that falls and then rises again when a cut-off mirror node recharges
# (design review, second round, case 1): a MIN over the after window passed it
@pytest.mark.parametrize("height, converted", [(0.1 * VDDH - NUDGE, 1), (0.1 * VDDH + NUDGE, 0), (VDDH, 0)])
def test_rise_after_the_late_window(height, converted):
    time, wave_in = stimulus()
    wave_out = output(time)
    late = SECOND + WIDTH + waves.LATE
    wave_out[(time > late + 1e-9) & (time < late + 1.5e-9)] = height
    pulse = measure(time, wave_in, wave_out)
    assert pulse.both_edges
    assert pulse.converted == converted


@pytest.mark.parametrize("window", ["first", "second"])
def test_second_rise_inside_a_pulse_window(window):
    # OUT falls after the pulse and comes back above VDDH/2 for 0.5 ns, all
    # inside the window that a slow but legal edge may use
    time, wave_in = stimulus()
    wave_out = output(time)
    start = (FIRST if window == "first" else SECOND) + WIDTH + 1.5e-9
    wave_out[(time > start) & (time < start + 0.5e-9)] = 0.6 * VDDH
    assert measure(time, wave_in, wave_out).converted == 0

    wave_out[(time > start) & (time < start + 0.5e-9)] = 0.5 * VDDH - 1e-3
    assert measure(time, wave_in, wave_out).converted == 1


@pytest.mark.parametrize("past, converted", [(-NUDGE, 1), (NUDGE, 0)])
def test_output_before_the_first_pulse(past, converted):
    time, wave_in = stimulus()
    wave_out = output(time)
    wave_out[time < 0.5e-9] = 0.1 * VDDH + past
    assert measure(time, wave_in, wave_out).converted == converted


def test_rises_counts_inside_its_window():
    time = np.arange(0.0, 10e-9, STEP)
    wave = trapezoid(time, 2e-9, 0.1e-9, 1e-9, 1.0) + trapezoid(time, 6e-9, 0.1e-9, 1e-9, 1.0)
    assert waves.rises(time, wave, 0.5, 0.0, 10e-9) == 2
    assert waves.rises(time, wave, 0.5, 0.0, 5e-9) == 1
    assert waves.rises(time, wave, 0.5, 3e-9, 10e-9) == 1
    assert waves.rises(time, wave, 0.5, 7e-9, 10e-9) == 0


@pytest.mark.parametrize("fall_delay, converted", [(waves.LATE - 0.2e-9, 1), (waves.LATE + 0.2e-9, 0)])
def test_late_edges_against_their_windows(fall_delay, converted):
    # OUT must be low again 3 ns after IN falls, while its rise may come later
    # than 3 ns after IN rises
    time, wave_in = stimulus()
    pulse = measure(time, wave_in, output(time, waves.LATE + 0.2e-9, fall_delay))
    assert pulse.out_rise > pulse.in_rise + waves.LATE
    assert pulse.both_edges
    assert pulse.converted == converted


@pytest.mark.parametrize("past, found", [(NUDGE, True), (-NUDGE, False)])
def test_input_half_level_just_past(past, found):
    time, wave_in = stimulus(top=0.5 * VDDL + past)
    pulse = measure(time, wave_in, output(time))
    assert (pulse.in_rise is not None and pulse.in_fall is not None) == found
    assert pulse.both_edges == found
    if found:
        assert SECOND < pulse.in_rise < SECOND + EDGE
    else:
        assert pulse.converted == 0


# ------------------------------------------------------------------------------
#  Raw files
# ------------------------------------------------------------------------------

def test_binary_and_ascii_agree(tmp_path):
    ascii_case = waves.read_raw(CASE_DIR / "converted" / "pulse_raw.txt")
    write_raw(tmp_path / "pulse.raw", ascii_case)
    binary_case = waves.read_raw(tmp_path / "pulse.raw")
    assert list(binary_case) == ["time", "v(in)", "v(out)", "v(vddh)", "v(vddl)"]
    for name, values in ascii_case.items():
        assert np.array_equal(binary_case[name], values)


def spoil(data, kind):
    text_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    if kind == "truncated":
        return data[:-8]
    if kind == "trailing":
        return data + np.zeros(3).tobytes()
    if kind == "no data mark":
        return data.replace(b"Binary:\n", b"")
    if kind == "complex":
        return data.replace(b"Flags: real", b"Flags: complex")
    if kind == "count":
        return data.replace(b"No. Variables: 3", b"No. Variables: 4")
    if kind == "not a number":
        return data[:text_end] + np.full((len(data) - text_end) // 8, np.nan).tobytes()
    if kind == "backwards":
        return data[:text_end] + np.array([[1.0, 0.0, 0.0], [0.0, 0.0, 0.0]]).tobytes()
    if kind == "empty":
        return b""
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["truncated", "trailing", "no data mark", "complex", "count", "not a number", "backwards", "empty"])
def test_garbled_raw_fails(tmp_path, kind):
    path = tmp_path / "pulse.raw"
    write_raw(path, {"time": [0.0, 1e-9], "v(in)": [0.0, 0.8], "v(out)": [0.0, 1.2]})
    path.write_bytes(spoil(path.read_bytes(), kind))
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)


def test_ascii_with_a_word_fails(tmp_path):
    path = tmp_path / "pulse.raw"
    text = (CASE_DIR / "converted" / "pulse_raw.txt").read_text()
    path.write_text(text.replace("\t11.65e-9", "\t11.65e-9x"))
    with pytest.raises(waves.WaveError, match="not a number"):
        waves.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="cannot read"):
        waves.read_raw(tmp_path / "pulse.raw")


# ------------------------------------------------------------------------------
#  Post script
# ------------------------------------------------------------------------------

def test_post_agreement_from_hand_case(tmp_path):
    result = run_post(case_folder(tmp_path, "converted"))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["delay_agree_ps", "width_agree_ps"]
    assert figures["delay_agree_ps"] == pytest.approx(1.5, abs=1e-3)
    assert figures["width_agree_ps"] == pytest.approx(1.0, abs=1e-3)


def test_post_reads_signoff_dir(tmp_path):
    result = run_post(folder=case_folder(tmp_path, "converted"))
    assert result.returncode == 0, result.stderr
    assert set(printed(result)) == {"delay_agree_ps", "width_agree_ps"}


def test_post_never_falls_prints_nothing(tmp_path):
    result = run_post(case_folder(tmp_path, "never_falls"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_post_first_only_prints_nothing(tmp_path):
    result = run_post(case_folder(tmp_path, "first_only"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_post_claims_a_rise_of_the_conditioning_pulse(tmp_path):
    folder = case_folder(tmp_path, "first_only")
    with open(folder / "run.log", "a") as log:
        log.write("out_rise            =  1.450000e-09\n")
    result = run_post(folder)
    assert result.returncode != 0
    assert "out_rise" in result.stderr


def test_post_agrees_with_itself_on_a_fine_pulse(tmp_path):
    time, wave_in = stimulus()
    wave_out = output(time, 0.6e-9, 0.8e-9)
    pulse = measure(time, wave_in, wave_out)
    write_raw(tmp_path / "pulse.raw", pulse_vectors(time, wave_in, wave_out))
    lines = [f"{name} = {getattr(pulse, name):.9e}" for name in ("in_rise", "in_fall", "out_rise", "out_fall")]
    lines += [f"{name} = {value:.9e}" for name, value in (
        ("conditioning_rise", pulse.first.in_rise), ("conditioning_fall", pulse.first.in_fall),
        ("first_rise", pulse.first.out_rise), ("first_fall", pulse.first.out_fall))]
    (tmp_path / "run.log").write_text("\n".join(lines + ["converted = 1.0000000000e+00", ""]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert all(value < 1e-3 for value in printed(result).values())


def drop(folder, name):
    (folder / name).unlink()


def one_input_pulse(folder):
    raw = waves.read_raw(folder / "pulse.raw")
    raw["v(in)"][raw["time"] > SECOND - 1e-9] = 0.0
    write_raw(folder / "pulse.raw", raw)


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


SPOILED_RUNS = {
    "no raw file":     (lambda folder: drop(folder, "pulse.raw"), "cannot read raw file"),
    "raw header only": (lambda folder: (folder / "pulse.raw").write_text("Title: * test\nFlags: real\n"),
                        "not an ngspice raw file"),
    "one IN pulse":    (one_input_pulse, "twice each way"),
    "no log":          (lambda folder: drop(folder, "run.log"), "cannot read the deck's log"),
    "no in_fall":      (lambda folder: replace(folder / "run.log", "in_fall ", "in_fell "),
                        "no line 'in_fall = number'"),
    "converted wrong": (lambda folder: replace(folder / "run.log", "converted = 1", "converted = 0"),
                        "converted = 0 and numpy 1"),
    "no out_fall":     (lambda folder: replace(folder / "run.log", "out_fall ", "other "), "out_fall"),
    "no v(out)":       (lambda folder: replace(folder / "pulse.raw", "v(out)", "v(outb)"), "no vector v(out)"),
}


@pytest.mark.parametrize("spoiled", list(SPOILED_RUNS))
def test_post_fails_loudly(tmp_path, spoiled):
    change, message = SPOILED_RUNS[spoiled]
    folder = case_folder(tmp_path, "converted")
    change(folder)
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pulse_post:" in result.stderr and message in result.stderr


def test_post_claims_a_fall_that_numpy_misses(tmp_path):
    folder = case_folder(tmp_path, "never_falls")
    with open(folder / "run.log", "a") as log:
        log.write("out_fall            =  4.050000e-09\n")
    result = run_post(folder)
    assert result.returncode != 0
    assert "out_fall" in result.stderr


def test_post_without_folder_fails():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

