"""Piecewise-linear waveforms, their threshold crossings, and their state events."""

import math

import numpy as np
from numba import njit


class WaveformError(Exception):
    pass


class Waveform:
    """Times in seconds and volts, held constant before the first point and after the last."""

    def __init__(self, times, volts):
        self.times = np.asarray(times, dtype=np.float64)
        self.volts = np.asarray(volts, dtype=np.float64)
        if self.times.ndim != 1 or self.times.shape != self.volts.shape or not len(self.times):
            raise WaveformError("a waveform needs as many volts as times, and at least one point")
        if not (np.isfinite(self.times).all() and np.isfinite(self.volts).all()):
            raise WaveformError("a waveform holds a value that is not finite")
        if (np.diff(self.times) < 0).any():
            raise WaveformError("waveform times must not decrease")

    @classmethod
    def ramp(cls, slew, rising, t50, vdd, lower=0.1, upper=0.9):
        """A straight edge whose lower to upper threshold time is slew, crossing half of VDD at t50."""
        if slew <= 0:
            raise WaveformError(f"a slew of {slew} s is not positive")
        full = slew / (upper - lower)
        start = t50 - full / 2
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        return cls([start, start + full], [low, high])

    def at(self, time):
        return float(np.interp(time, self.times, self.volts))

    def crossings(self, volts, rising):
        """Every time the waveform passes volts going up (rising) or down."""
        before, after = self.volts[:-1] - volts, self.volts[1:] - volts
        passes = (before < 0) & (0 <= after) if rising else (before > 0) & (0 >= after)
        before, after = before[passes], after[passes]
        start, end = self.times[:-1][passes], self.times[1:][passes]
        return (start + before / (before - after) * (end - start)).tolist()

    def last_crossing(self, volts, rising):
        found = self.crossings(volts, rising)
        return found[-1] if found else math.inf

    def events(self, states):
        """(time, state index) pairs: a state is entered where the waveform crosses the midpoint below or above it."""
        first, times, entered = self.event_arrays(states)
        return first, list(zip(times.tolist(), entered.tolist()))

    def event_arrays(self, states):
        """The state index at the start, and the times and state indices of the events, as arrays."""
        middles = (states[1:] + states[:-1]) / 2
        return _events(self.times, self.volts, np.ascontiguousarray(middles, dtype=np.float64))


@njit(cache=True)
def _events(times, volts, middles):
    first = current = np.searchsorted(middles, volts[0], side="right")
    size = 0
    moments = np.empty(64)
    entered = np.empty(64, dtype=np.int64)
    for at in range(len(times) - 1):
        v0, v1, t0, t1 = volts[at], volts[at + 1], times[at], times[at + 1]
        # Middles are sorted, so the crossings of one segment are a run of them from the present state on.
        if v1 > v0 and current < len(middles) and middles[current] > v0 - 1e-15:
            last = max(current, np.searchsorted(middles, v1, side="right"))
            step = 1
        elif v1 < v0 and current > 0 and middles[current - 1] < v0 + 1e-15:
            last = min(current, np.searchsorted(middles, v1, side="left"))
            step = -1
        else:
            continue
        while current != last:
            crossed = current if step > 0 else current - 1
            if size == len(moments):
                moments = np.concatenate((moments, np.empty(size)))
                entered = np.concatenate((entered, np.empty(size, dtype=np.int64)))
            moments[size] = t0 + (middles[crossed] - v0) / (v1 - v0) * (t1 - t0)
            entered[size] = crossed + 1 if step > 0 else crossed
            size += 1
            current += step
    return first, moments[:size], entered[:size]
