#!/usr/bin/env python3
# ==============================================================================
#  pulse_post.py   numpy check of the pulse bench's measures
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Import witrail from this tree, because an editable install may point at
# another copy of the project (sign-off plants faults in copies).
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail.waves import WaveError, measure_pulse, read_raw, vector  # noqa: E402

RAW_NAME = "pulse.raw"
LOG_NAME = "run.log"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")

STIMULUS = ("conditioning_rise", "conditioning_fall", "in_rise", "in_fall", "converted")
EDGES    = ("first_rise", "first_fall", "out_rise", "out_fall")


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Deck results
# ------------------------------------------------------------------------------

def read_measures(path):
    """The 'name = number' lines of an ngspice log; a name given twice must agree."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PostError(f"cannot read the deck's log {path}: {error.strerror}") from None

    found = {}
    for line in lines:
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, value = match[1].lower(), float(match[2])
        if not math.isfinite(value):
            raise PostError(f"{path}: {name} is not finite")
        if name in found and found[name] != value:
            raise PostError(f"{path}: {name} is given twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def need(measures, name, path):
    if name not in measures:
        raise PostError(f"{path} holds no line '{name} = number'")
    return measures[name]


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def agreement(folder):
    """(delay, width) disagreement in ps, or None when OUT lacks an edge."""
    raw_path, log_path = folder / RAW_NAME, folder / LOG_NAME
    waves = read_raw(raw_path)
    time = vector(waves, "time", raw_path)
    vddh = vector(waves, "v(vddh)", raw_path)[0]
    vddl = vector(waves, "v(vddl)", raw_path)[0]
    pulse = measure_pulse(time, vector(waves, "v(in)", raw_path), vector(waves, "v(out)", raw_path), vddl, vddh)

    measures = read_measures(log_path)
    stimulus = {name: need(measures, name, log_path) for name in STIMULUS}
    if pulse.in_rise is None or pulse.in_fall is None:
        raise PostError(f"IN does not cross VDDL/2 = {0.5 * vddl:g} V twice each way in {raw_path}, "
                        f"so it lacks the first or the second pulse")
    if stimulus["converted"] != pulse.converted:
        raise PostError(f"the deck gives converted = {stimulus['converted']:g} and numpy {pulse.converted}")

    found = dict(zip(EDGES, (pulse.first.out_rise, pulse.first.out_fall, pulse.out_rise, pulse.out_fall)))
    for name in EDGES:
        if (name in measures) != (found[name] is not None):
            raise PostError(f"{name}: .meas {'found' if name in measures else 'found no'} crossing "
                            f"and numpy {'found' if found[name] is not None else 'found none'}")
    if not pulse.every_edge:
        return None

    # Per pulse: (IN rise, IN fall, OUT rise, OUT fall) from the deck, and numpy's pulse
    pulses = [((stimulus["conditioning_rise"], stimulus["conditioning_fall"],
                measures["first_rise"], measures["first_fall"]), pulse.first),
              ((stimulus["in_rise"], stimulus["in_fall"], measures["out_rise"], measures["out_fall"]), pulse)]
    delay = width = 0.0
    for (in_rise, in_fall, out_rise, out_fall), numpy_pulse in pulses:
        delay_rise = out_rise - in_rise
        delay_fall = out_fall - in_fall
        width_error = (out_fall - out_rise) - (in_fall - in_rise)
        delay = max(delay, abs(delay_rise - numpy_pulse.delay_rise), abs(delay_fall - numpy_pulse.delay_fall))
        width = max(width, abs(width_error - numpy_pulse.width_error))
    return 1e12 * delay, 1e12 * width


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pulse bench's .meas crossings with numpy.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding pulse.raw and run.log (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("pulse_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        found = agreement(Path(args.folder))
    except (PostError, WaveError) as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        return 1

    if found is not None:
        print(f"delay_agree_ps = {found[0]:.6g}")
        print(f"width_agree_ps = {found[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
