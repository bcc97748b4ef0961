# ==============================================================================
#  waves.py   numpy measurements on ngspice raw waveforms
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

HALF = 0.5
LOW  = 0.1
HIGH = 0.9

# Each pulse window stays open this long after IN falls, as in benches/pulse.sp
LATE = 3e-9

# The bench's two pulses, the first from the settled operating point
MEASURED = 2

HEADER_ENDS = (b"Binary:\n", b"Values:\n")


class WaveError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the one real plot in an ngspice raw file, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveError(f"cannot read raw file {path}: {error.strerror}") from None

    marks = [(data.find(mark), mark) for mark in HEADER_ENDS if mark in data]
    if not marks:
        raise WaveError(f"{path}: no 'Binary:' or 'Values:' line, so not an ngspice raw file")
    start, mark = min(marks)
    header = data[:start].decode("latin-1").splitlines()
    body = data[start + len(mark):]

    fields, names = {}, []
    listing = False
    for line in header:
        if line.startswith("Variables:"):
            listing = True
        elif listing and line[:1] in ("\t", " "):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise WaveError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(words[1].lower())
        else:
            listing = False
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    flags = fields.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise WaveError(f"{path}: flags '{fields.get('Flags', '')}', only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: the header gives no variable or point count") from None
    if count < 2 or count != len(names) or names[0] != "time" or points < 2:
        raise WaveError(f"{path}: {count} variables and {points} points declared, "
                        f"{len(names)} listed, first '{names[0] if names else ''}'")

    if mark == b"Binary:\n":
        if len(body) != 8 * count * points:
            raise WaveError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.decode("latin-1").split()
        if len(words) != (count + 1) * points:
            raise WaveError(f"{path}: {len(words)} values and indices, {(count + 1) * points} expected")
        try:
            rows = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise WaveError(f"{path}: a value is not a number") from None
        if not np.array_equal(rows[:, 0], np.arange(points)):
            raise WaveError(f"{path}: point indices are not 0 to {points - 1}")
        table = rows[:, 1:]

    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: the data hold a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name, path=""):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"{path or 'the waveform'} holds no vector {name} "
                        f"(only {', '.join(sorted(waves))})") from None


# ------------------------------------------------------------------------------
#  Crossings and windows
# ------------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times of every crossing of level, and whether each one rises.

    A sample exactly on the level flips the side, as ngspice's measure does,
    so that the two tools count the same crossings.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    count = len(wave)
    index = np.arange(count)

    settled = wave != level
    settled[:2] = True
    last = np.maximum.accumulate(np.where(settled, index, 0))
    above = (wave >= level)[last] ^ ((index - last) % 2 == 1)

    after = np.flatnonzero(above[1:] != above[:-1]) + 1
    before = after - 1
    with np.errstate(divide="ignore", invalid="ignore"):
        times = time[before] + (level - wave[before]) * (time[after] - time[before]) / (wave[after] - wave[before])
    return times, above[after]


def crossing(time, wave, level, rising, number=1, start=None, stop=None):
    """Time of the number-th rising (or falling) crossing from start to stop, or None.

    Samples before start are dropped and the count begins again after them,
    as in an ngspice measure with from=start; a crossing after stop is not
    found, as with to=stop.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if start is not None:
        kept = time >= start
        time, wave = time[kept], wave[kept]
    if len(time) < 2:
        return None

    times, rises = crossings(time, wave, level)
    chosen = times[rises == rising]
    if len(chosen) < number:
        return None
    found = float(chosen[number - 1])
    return None if stop is not None and found > stop else found


def rises(time, wave, level, start, stop):
    """Number of rising crossings of level from start to stop."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    kept = time >= start
    time, wave = time[kept], wave[kept]
    if len(time) < 2:
        return 0
    times, rising = crossings(time, wave, level)
    return int(np.count_nonzero(rising & (times <= stop)))


def extreme(time, wave, start, stop, kind):
    """Largest or smallest sample from start to stop, both ends included."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveError(f"no sample from {start:.6g} to {stop:.6g} s")
    return float(np.max(wave[inside]) if kind == "max" else np.min(wave[inside]))


# ------------------------------------------------------------------------------
#  Pulse
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pulse:
    """Crossings of one pulse; first holds the bench's first pulse when this is the second."""
    in_rise: float | None
    in_fall: float | None
    out_rise: float | None
    out_fall: float | None
    converted: int
    first: "Pulse | None" = None

    @property
    def both_edges(self):
        return None not in (self.in_rise, self.in_fall, self.out_rise, self.out_fall)

    @property
    def every_edge(self):
        """Both OUT edges of this pulse and of the first pulse, where there is one."""
        return self.both_edges and (self.first is None or self.first.both_edges)

    @property
    def worst_delay(self):
        """Slower edge over both pulses."""
        if not self.every_edge:
            return None
        return max(pulse.delay for pulse in (self, self.first) if pulse is not None)

    @property
    def worst_width_error(self):
        """Larger width error magnitude over both pulses."""
        if not self.every_edge:
            return None
        return max(abs(pulse.width_error) for pulse in (self, self.first) if pulse is not None)

    @property
    def delay_rise(self):
        return self.out_rise - self.in_rise if self.both_edges else None

    @property
    def delay_fall(self):
        return self.out_fall - self.in_fall if self.both_edges else None

    @property
    def delay(self):
        """Slower of the two edges."""
        return max(self.delay_rise, self.delay_fall) if self.both_edges else None

    @property
    def width_error(self):
        """OUT width less IN width, signed."""
        if not self.both_edges:
            return None
        return (self.out_fall - self.out_rise) - (self.in_fall - self.in_rise)


def measure_pulse(time, wave_in, wave_out, vddl, vddh):
    """Crossings and conversion of the measured pulse, with the bench's levels and windows."""
    time = np.asarray(time, dtype=float)
    wave_in = np.asarray(wave_in, dtype=float)
    wave_out = np.asarray(wave_out, dtype=float)
    if not len(time) == len(wave_in) == len(wave_out) or len(time) < 2:
        raise WaveError("time, IN and OUT differ in length or hold fewer than two points")

    # IN crossings
    conditioning_rise = crossing(time, wave_in, HALF * vddl, True, MEASURED - 1)
    conditioning_fall = crossing(time, wave_in, HALF * vddl, False, MEASURED - 1)
    in_rise = crossing(time, wave_in, HALF * vddl, True, MEASURED)
    in_fall = crossing(time, wave_in, HALF * vddl, False, MEASURED)
    if None in (conditioning_rise, conditioning_fall, in_rise, in_fall):
        return Pulse(in_rise, in_fall, None, None, 0)

    # OUT crossings of each pulse
    first_rise = crossing(time, wave_out, HALF * vddh, True, start=time[0], stop=in_rise)
    first_fall = crossing(time, wave_out, HALF * vddh, False, start=time[0], stop=in_rise)
    out_rise = crossing(time, wave_out, HALF * vddh, True, start=in_rise)
    out_fall = crossing(time, wave_out, HALF * vddh, False, start=in_rise)

    # Conversion
    quiet = conditioning_fall + LATE
    late = in_fall + LATE
    single = (rises(time, wave_out, HALF * vddh, time[0], quiet) <= 1
              and rises(time, wave_out, HALF * vddh, in_rise, late) <= 1)
    converted = int(
        extreme(time, wave_out, time[0], conditioning_rise, "max") < LOW * vddh
        and extreme(time, wave_out, conditioning_rise, quiet, "max") > HIGH * vddh
        and extreme(time, wave_out, quiet, in_rise, "max") < LOW * vddh
        and extreme(time, wave_out, in_rise, late, "max") > HIGH * vddh
        and extreme(time, wave_out, late, time[-1], "max") < LOW * vddh
        and single)
    first = Pulse(conditioning_rise, conditioning_fall, first_rise, first_fall, converted)
    return Pulse(in_rise, in_fall, out_rise, out_fall, converted, first)
