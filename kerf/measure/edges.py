# --------------------------------------------------------------------------
# edges.py  ramps, threshold crossings and slews
# --------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds as fractions of the supply."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    lower_rise: float = 0.2
    lower_fall: float = 0.2
    upper_rise: float = 0.8
    upper_fall: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        names = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
        values = []
        for name in names + ("slew_derate_from_library",):
            try:
                values.append(float(header[name]))
            except KeyError:
                raise MeasureError(f"header lacks {name}") from None
            except (TypeError, ValueError):
                raise MeasureError(f"header {name} is not a number: {header[name]!r}") from None
        return cls(*(value / 100.0 for value in values[:-1]), values[-1])

    def ramp(self, transition, rising):
        """Full-swing time of a straight ramp whose Liberty transition is TRANSITION."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return transition * self.derate / (upper - lower)

    def input_level(self, rising):
        return self.input_rise if rising else self.input_fall

    def output_level(self, rising):
        return self.output_rise if rising else self.output_fall


def ramp_points(t_mid, full, rising, vdd, level=0.5):
    """Corner points of a straight ramp that crosses LEVEL of VDD at T_MID."""
    start = t_mid - (level if rising else 1.0 - level) * full
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start, low), (start + full, high)]


def crossings(t, v, value):
    """Every crossing of VALUE as (time, +1 rising or -1 falling), interpolated."""
    above = v >= value
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        v0, v1 = v[i], v[i + 1]
        t0, t1 = t[i], t[i + 1]
        time = t0 if v1 == v0 else t0 + (value - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(time), 1 if v1 > v0 else -1))
    return found


def crossing(t, v, value, rising, after=None, before=None):
    """First crossing of VALUE in the given sense within [AFTER, BEFORE]; None if none."""
    sense = 1 if rising else -1
    for time, direction in crossings(t, v, value):
        if after is not None and time < after:
            continue
        if before is not None and time > before:
            break
        if direction == sense:
            return time
    return None


def value_at(t, v, time):
    if time < t[0] or time > t[-1]:
        raise MeasureError(f"time {time:.4g} outside the run ({t[0]:.4g} to {t[-1]:.4g})")
    return float(np.interp(time, t, v))


def slew(t, v, vdd, rising, thresholds, after=None):
    """Liberty transition of the first edge after AFTER: threshold span over derate."""
    lower, upper = ((thresholds.lower_rise, thresholds.upper_rise) if rising
                    else (thresholds.lower_fall, thresholds.upper_fall))
    first = crossing(t, v, (lower if rising else upper) * vdd, rising, after)
    if first is None:
        return None
    second = crossing(t, v, (upper if rising else lower) * vdd, rising, first)
    if second is None:
        return None
    return (second - first) / thresholds.derate
