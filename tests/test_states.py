import numpy as np
import pytest

from novolt.tables.states import StateError, checked, nearest, uniform


# uniform sets

def test_ten_millivolt_set():
    states = uniform(0.01)
    assert len(states) == 101
    assert states[0] == -0.15
    assert states[-1] == 0.85
    assert states[15] == 0.0
    assert states[85] == 0.7
    assert np.allclose(np.diff(states), 0.01, rtol=0, atol=1e-12)


def test_five_millivolt_set():
    states = uniform(0.005)
    assert len(states) == 201
    assert 0.0 in states and 0.7 in states


def test_step_of_vdd_is_the_coarsest():
    assert uniform(0.7).tolist() == [0.0, 0.7]
    with pytest.raises(StateError, match="not between 0 and VDD"):
        uniform(0.7001)
    with pytest.raises(StateError, match="not between 0 and VDD"):
        uniform(0.0)


def test_step_that_does_not_divide_vdd():
    with pytest.raises(StateError, match="does not divide VDD"):
        uniform(0.03)


# any sorted set

def test_non_uniform_set():
    assert checked([0, 0.2, 0.4, 0.6, 0.7]).tolist() == [0, 0.2, 0.4, 0.6, 0.7]


@pytest.mark.parametrize("states, message", [
    ([0, 0.4, 0.2, 0.7], "strictly increasing"),
    ([0, 0.2, 0.2, 0.7], "strictly increasing"),
    ([0.1, 0.4, 0.7], "must hold 0 V"),
    ([-0.1, 0.0, 0.4, 0.6], "must hold 0.7 V"),
    ([0.0], "at least two"),
    ([0, np.nan, 0.7], "finite"),
])
def test_bad_sets(states, message):
    with pytest.raises(StateError, match=message):
        checked(states)


# nearest state

def test_nearest_around_a_midpoint():
    states = checked([0.0, 0.25, 0.5, 0.7])
    assert nearest(states, 0.125 - 1e-9) == 0
    assert nearest(states, 0.125 + 1e-9) == 1
    assert nearest(states, 0.375 - 1e-9) == 1
    assert nearest(states, 0.375 + 1e-9) == 2
    # exact ties go lower
    assert nearest(states, 0.125) == 0
    assert nearest(states, 0.375) == 1


def test_nearest_on_the_ten_millivolt_set():
    states = uniform(0.01)
    assert nearest(states, 0.305 - 1e-6) == 45
    assert nearest(states, 0.305 + 1e-6) == 46
    assert nearest(states, 0.3) == 45
    assert nearest(states, -0.2) == 0
    assert nearest(states, 0.9) == 100
