# ----------------------------------------------------------------------------
# measure.py  threshold crossings, delays, slews and glitches
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np

from .. import VulpineError

RISE, FALL = 1, -1
USABLE     = 0.8


class MeasureError(VulpineError):
    """A waveform without the crossing that a figure needs."""

    def __init__(self, message, late=False):
        super().__init__(message)
        self.late = late


@dataclasses.dataclass(frozen=True)
class Thresholds:
    input:  float = 0.5
    output: float = 0.5
    lower:  float = 0.2
    upper:  float = 0.8
    derate: float = 1.0

    def __post_init__(self):
        if not 0 < self.lower < self.upper < 1:
            raise VulpineError(f"slew thresholds {self.lower} and {self.upper} must rise within (0, 1)")
        if not (0 < self.input < 1 and 0 < self.output < 1 and self.derate > 0):
            raise VulpineError("delay thresholds lie within (0, 1) and the slew derate is positive")

    def ramp(self, slew):
        """Rail-to-rail time of a straight input ramp of this table slew."""
        return slew * self.derate / (self.upper - self.lower)


def _waveform(time, volts, what):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError(f"{what}: time and voltage are not two equal vectors of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError(f"{what}: the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, volts


def crossings(time, volts, level, what="waveform"):
    """Times and senses (RISE or FALL) at which the waveform passes the level."""
    time, volts = _waveform(time, volts, what)
    above = volts >= level
    at = np.flatnonzero(above[1:] != above[:-1])
    share = (level - volts[at]) / (volts[at + 1] - volts[at])
    times = time[at] + share * (time[at + 1] - time[at])
    senses = np.where(above[at + 1], RISE, FALL)
    return times, senses


def last_crossing(time, volts, level, sense, what="waveform", usable=USABLE):
    """The last crossing in the final direction; late when it lies beyond the usable share of the run."""
    times, senses = crossings(time, volts, level, what)
    name = "rising" if sense == RISE else "falling"
    if not len(times) or senses[-1] != sense:
        settled = (volts[-1] >= level) == (sense == RISE)
        late = not settled and (sense == RISE) == (volts[-1] > volts[0])
        raise MeasureError(f"{what}: does not end {name} through {level:.4g} V", late=late)
    found = float(times[-1])
    if found > usable * float(time[-1]):
        raise MeasureError(f"{what}: the {name} crossing at {found:.4g} s lies beyond {usable:.0%} of the run's "
                           f"{float(time[-1]):.4g} s", late=True)
    return found


def delay(time, volts_in, volts_out, vdd, sense_in, sense_out, thresholds=Thresholds(), what="arc"):
    """Input threshold to the output's last threshold crossing in its final direction."""
    start = last_crossing(time, volts_in, thresholds.input * vdd, sense_in, f"{what} input")
    end = last_crossing(time, volts_out, thresholds.output * vdd, sense_out, f"{what} output")
    return end - start


def departure(time, volts_in, volts_out, vdd, sense_in, sense_out, share, thresholds=Thresholds(), what="arc"):
    """Input threshold to where the output has left the level that it held at the start by a share of the supply."""
    if not 0 < share < 1:
        raise MeasureError(f"{what}: a departure of {share:g} of the supply is not a share within (0, 1)")
    time, volts_out = _waveform(time, volts_out, f"{what} output")
    start = last_crossing(time, volts_in, thresholds.input * vdd, sense_in, f"{what} input")
    held = float(volts_out[0])
    end = last_crossing(time, volts_out, held + sense_out * share * vdd, sense_out, f"{what} output")
    return end - start


def transition(time, volts, vdd, sense, thresholds=Thresholds(), what="arc", start=None):
    """Lower to upper slew threshold by the last crossings, as a table slew.

    The swing runs from the other rail to the rail of the sense, or from the
    start level when one is given.
    """
    end = vdd if sense == RISE else 0.0
    start = vdd - end if start is None else start
    if (end - start) * sense <= 0:
        raise MeasureError(f"{what}: a swing from {start:.4g} V to {end:.4g} V does not run {'up' if sense == RISE else 'down'}")
    lower = last_crossing(time, volts, start + thresholds.lower * (end - start), sense, f"{what} output")
    upper = last_crossing(time, volts, start + thresholds.upper * (end - start), sense, f"{what} output")
    return abs(upper - lower) / thresholds.derate


# ----------------------------------------------------------------------------
# Glitches
# ----------------------------------------------------------------------------
# A victim has come back when, at the window's end, it lies within this share
# of the peak of its rest level.
RESTORED = 0.1


@dataclasses.dataclass(frozen=True)
class Glitch:
    peak:     float
    time:     float
    width:    float
    restored: bool
    level:    float


def glitch(time, volts, rest, window, what="victim"):
    """The largest excursion from the rest level inside the window and its width above half of it.

    The peak is signed, positive above the rest level. The width runs over
    the one stretch around the peak where the victim lies beyond half of it,
    between interpolated crossings, and to the window's end when it is still
    there. The level is the victim's voltage at the window's end.
    """
    time, volts = _waveform(time, volts, what)
    try:
        start, end = (float(edge) for edge in window)
        rest = float(rest)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: the window is not two times or the rest level not a number") from None
    if not (np.isfinite(rest) and np.isfinite(start) and np.isfinite(end)):
        raise MeasureError(f"{what}: the rest level or the window is not finite")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{what}: the window {start:.4g} s to {end:.4g} s does not lie within the run's "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s")

    # Samples of the window, its edges interpolated
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    offsets = np.interp(times, time, volts) - rest
    at = int(np.argmax(np.abs(offsets)))
    peak = float(offsets[at])
    if peak == 0:
        raise MeasureError(f"{what}: the victim never leaves its rest level of {rest:.4g} V in the window")

    # Stretch beyond half the peak
    beyond = np.sign(peak) * offsets - abs(peak) / 2
    before = np.flatnonzero(beyond[:at] < 0)
    if not before.size:
        raise MeasureError(f"{what}: the victim lies beyond half its peak of {peak * 1e3:+.2f} mV at the window's "
                           f"start, so the glitch began before the window")
    first = _between(times, beyond, before[-1])
    after = np.flatnonzero(beyond[at:] < 0)
    last = _between(times, beyond, at + after[0] - 1) if after.size else end

    return Glitch(peak, float(times[at]), last - first, bool(abs(offsets[-1]) <= RESTORED * abs(peak)),
                  float(offsets[-1] + rest))


def _between(times, values, index):
    """The time at which values pass zero between one sample and the next."""
    share = values[index] / (values[index] - values[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))
