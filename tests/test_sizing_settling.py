"""Settling and choice tests"""

import math

import pytest
from scipy.special import lambertw

from lapwing.sizing.choice import Candidate, choose, worst_overshoot
from lapwing.sizing.loops import StandardLoop
from lapwing.sizing.settling import (overshoot, settling_error, settling_map, settling_time,
                                     standard_denominator)
from lapwing.sizing.targets import BAND, OVERSHOOT_SHARE


# Step responses with closed forms

def test_first_order_settling_time():
    omega = 2e8
    settle = settling_time([omega], [1.0, omega])
    assert settle == pytest.approx(math.log(2000) / omega, rel=1e-9)


def test_critically_damped_settling_time():
    # The error (1 + x) exp(-x) reaches the band at x = -1 - W(-band/e) on the lower branch
    omega = 3e8
    exact = (-1 - lambertw(-BAND / math.e, -1).real) / omega
    assert (1 + exact * omega) * math.exp(-exact * omega) == pytest.approx(BAND)
    settle = settling_time([omega ** 2], [1.0, 2 * omega, omega ** 2])
    assert settle == pytest.approx(exact, rel=1e-9)


def test_second_order_overshoot():
    zeta = 0.5
    peak = overshoot([1.0], [1.0, 2 * zeta, 1.0])
    assert peak == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)


def test_unstable_loop_fails():
    with pytest.raises(ValueError, match="unstable"):
        settling_time([1.0], [1.0, -0.1, 1.0])


def test_settling_map_matches_the_exact_settling_time():
    omega_ts, peaks = settling_map([0.5, 2.0], [0.4, 0.8])
    for i, alpha in enumerate([0.5, 2.0]):
        for j, zeta in enumerate([0.4, 0.8]):
            denominator = standard_denominator(alpha, zeta)
            exact = settling_time([1.0], denominator)
            assert omega_ts[i, j] == pytest.approx(exact, rel=2e-3)
            assert peaks[i, j] == pytest.approx(overshoot([1.0], denominator), abs=1e-5)


def test_settling_error_at_the_settling_time_is_the_band():
    omega_ts = settling_time([1.0], standard_denominator(1.5, 0.8))
    assert settling_error(1.5, 0.8, omega_ts) == pytest.approx(BAND, rel=1e-3)
    assert settling_error(1.5, 0.8, 0.9 * omega_ts) > BAND


def test_settling_map_shows_the_second_order_jump():
    # A distant real pole leaves the pair alone; 0.05% settling jumps where the overshoot
    # crosses the band
    omega_ts, _ = settling_map([1000.0], [0.923, 0.925])
    assert omega_ts[0, 0] == pytest.approx(8.57, abs=0.01)
    assert omega_ts[0, 1] == pytest.approx(6.94, abs=0.01)


# Choice among candidates

def _standard(alpha, zeta, settle):
    """Standard-form loop scaled so that it settles in the given time."""
    normalised = settling_time([1.0], standard_denominator(alpha, zeta))
    return StandardLoop(alpha, zeta, normalised / settle)


def test_unequal_candidates_in_either_order_give_the_same_choice():
    target = 20e-9
    candidates = [Candidate(1.3e-4, _standard(1.0, 1.1, 15e-9)),
                  Candidate(1.1e-4, _standard(2.0, 1.2, 18e-9)),
                  Candidate(1.2e-4, _standard(0.6, 0.8, 12e-9))]
    forward = choose(candidates, target)
    backward = choose(candidates[::-1], target)
    assert forward is backward
    assert forward.current == 1.1e-4


def test_cheapest_candidate_that_misses_the_target_is_passed_over():
    target = 20e-9
    candidates = [Candidate(1.1e-4, _standard(2.0, 1.2, 25e-9)),
                  Candidate(1.3e-4, _standard(1.0, 1.1, 15e-9)),
                  Candidate(1.2e-4, _standard(0.6, 0.8, 12e-9))]
    assert choose(candidates, target).current == 1.2e-4
    assert choose(candidates[::-1], target).current == 1.2e-4


def test_choice_avoids_the_candidate_on_the_settling_jump():
    target = 20e-9
    omega_n = 6.94 / 18e-9
    on_jump = StandardLoop(50.0, 0.926, omega_n)
    just_below = StandardLoop(50.0, 0.924, omega_n)

    # The cheaper loop settles in time but sits where 0.05% settling jumps by over 15%
    assert on_jump.settling_time() < target
    assert just_below.settling_time() > 1.15 * on_jump.settling_time()
    assert on_jump.overshoot() < BAND

    robust = _standard(50.0, 1.1, 19e-9)
    candidates = [Candidate(1.0e-4, on_jump), Candidate(1.2e-4, robust)]
    assert worst_overshoot(candidates[0]) > OVERSHOOT_SHARE * BAND
    assert choose(candidates, target).loop is robust
    assert choose(candidates[::-1], target).loop is robust


def test_choice_fails_when_nothing_qualifies():
    with pytest.raises(ValueError, match="no candidate"):
        choose([Candidate(1e-4, _standard(1.0, 1.1, 30e-9))], 20e-9)
