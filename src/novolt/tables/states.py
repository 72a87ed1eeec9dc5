"""Voltage states: any sorted set that holds 0 and VDD, uniform or not."""

import numpy as np
from scipy.optimize import brentq

LOWEST, HIGHEST = -0.15, 0.85


class StateError(Exception):
    pass


def uniform(step, vdd=0.7, low=LOWEST, high=HIGHEST):
    """States every step volts from low to high, laid so that 0 and VDD are states."""
    if not 0 < step <= vdd:
        raise StateError(f"a state step of {step} V is not between 0 and VDD")
    below = int(np.floor(-low / step + 1e-9))
    above = int(np.floor((high - vdd) / step + 1e-9))
    inside = round(vdd / step)
    if abs(inside * step - vdd) > 1e-9:
        raise StateError(f"a step of {step * 1e3:g} mV does not divide VDD = {vdd} V")
    return checked(np.round(np.arange(-below, inside + above + 1) * step, 12), vdd)


def stepped(step, vdd=0.7, low=LOWEST, high=HIGHEST):
    """States every step volts up from 0 and from VDD, so that the interval below VDD is short where the step
    does not divide VDD, as in the paper's 0.2 V set {0, 0.2, 0.4, 0.6, 0.7}."""
    if not 0 < step <= vdd:
        raise StateError(f"a state step of {step} V is not between 0 and VDD")
    below = np.arange(-int(np.floor(-low / step + 1e-9)), 0) * step
    inside = np.arange(0, int(np.ceil(vdd / step - 1e-9))) * step
    above = vdd + np.arange(0, int(np.floor((high - vdd) / step + 1e-9)) + 1) * step
    return checked(np.round(np.concatenate([below, inside, above]), 12), vdd)


def graded(count, centre, ratio, vdd=0.7, beyond=(-0.15, -0.075, 0.775, 0.85)):
    """count states, finest at centre: between the rails they follow a sinh curve whose steps at the rails are about
    ratio times the step at centre, and past the rails they are the states of beyond."""
    inside = count - len(beyond)
    if not 0 < centre < vdd:
        raise StateError(f"the centre of a graded set must lie between 0 and VDD, not at {centre} V")
    if not ratio > 1:
        raise StateError(f"a graded set needs a ratio of its steps above 1, not {ratio}")
    if inside < 3:
        raise StateError(f"a graded set of {count} states leaves fewer than three between the rails")

    # sinh curve through 0 at u = 0 and VDD at u = 1
    spread = 2 * np.arccosh(ratio)
    tilt = (vdd - centre) / centre
    middle = brentq(lambda u: np.sinh(spread * (1 - u)) / np.sinh(spread * u) - tilt, 1e-6, 1 - 1e-6)
    scale = centre / np.sinh(spread * middle)
    volts = centre + scale * np.sinh(spread * (np.linspace(0, 1, inside) - middle))
    volts[0], volts[-1] = 0.0, vdd
    return checked(np.round(np.sort(np.concatenate([volts, beyond])), 6), vdd)


def checked(states, vdd=0.7):
    states = np.asarray(states, dtype=np.float64)
    if states.ndim != 1 or len(states) < 2:
        raise StateError("a state set needs at least two states")
    if not np.isfinite(states).all() or (np.diff(states) <= 0).any():
        raise StateError("voltage states must be finite and strictly increasing")
    for rail in (0.0, vdd):
        if not np.isclose(states, rail, atol=1e-12).any():
            raise StateError(f"the state set must hold {rail:g} V")
    return states


def nearest(states, volts):
    """The index of the state nearest to volts, which is where the midpoint rule puts it."""
    index = int(np.searchsorted(states, volts))
    if index <= 0:
        return 0
    if index >= len(states):
        return len(states) - 1
    return index if states[index] - volts < volts - states[index - 1] else index - 1
