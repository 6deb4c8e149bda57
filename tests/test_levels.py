import math

import numpy as np
import pytest

from clinicfold import levels, model

CUBIC = 0.02      # A/V3
GAIN = 3.0        # rf_out per ampere injected
DRIVE = 0.5       # control volts per volt of EMF


def balance(feedback=0.0, part=None):
    """A network whose control 0 follows the EMF, and one current on it into d1."""
    kept = levels.bins()
    response = {}
    for name in model.INJECTIONS:
        controls = np.zeros((len(kept), len(model.CONTROLS)), complex)
        if name == "d1":
            controls[:, 0] = feedback
        output = np.full(len(kept), GAIN if name == "d1" else 0.0, complex)
        response[name] = (controls, output)
    tones = (np.array([np.eye(len(model.CONTROLS))[0] * DRIVE] * 2, complex), np.zeros(2, complex))
    function = part or (lambda controls: CUBIC * controls[:, 0] ** 3)
    return levels.Balance(kept, response, tones, [("cubic", "i", function, {"d1": 1}, [0, 1, 2])])


def test_the_kept_bins_hold_both_tones_and_both_products():
    kept = levels.bins()
    for k in (0, *levels.TONES, *levels.IM3_BINS, 2, 242, 244, 363):
        assert k in kept
    assert len(kept) == len(set(kept))


@pytest.mark.parametrize("pin", [-40.0, -30.0])
def test_a_cubic_gives_three_quarters_of_g3_a_cubed(pin):
    emf = levels.emf_volts(pin)
    _, output = balance().solve(emf)
    position = {k: index for index, k in enumerate(levels.bins())}
    amplitude = DRIVE * emf
    expected = 0.75 * CUBIC * amplitude ** 3 * GAIN
    for k in levels.IM3_BINS:
        assert 2 * abs(output[position[k]]) == pytest.approx(expected, rel=1e-9)


def test_feedback_matches_the_method_of_nonlinear_currents():
    # with the current fed back onto its own control, the balance at a low
    # level gives the intercept that model.intermodulation gives
    feedback = -20.0
    system = balance(feedback)
    emf = levels.emf_volts(-60.0)
    _, output = system.solve(emf)
    position = {k: index for index, k in enumerate(levels.bins())}

    frequencies = [k * levels.BASE for k in levels.bins()]
    injection = {name: {model._key(f): (system.response[name][0][i], system.response[name][1][i])
                        for i, f in enumerate(frequencies)} for name in model.INJECTIONS}
    source = {model._key(k * levels.BASE): (system.tones[0][i], 0j) for i, k in enumerate(levels.TONES)}
    g2, g3 = model.symmetric_tensors({(3, 0, 0): CUBIC}, (0, 1, 2))
    element = model.Element("cubic", "i", g2, g3, {"d1": 1})
    _, products = model.intermodulation(model.Network(source, injection), [element],
                                        levels.TONES[0] * levels.BASE, levels.TONES[1] * levels.BASE, emf)
    assert 2 * abs(output[position[levels.IM3_BINS[0]]]) == pytest.approx(products[0], rel=1e-3)


def test_a_clipped_current_falls_below_its_cubic():
    clipped = balance(part=lambda controls: CUBIC * np.clip(controls[:, 0], -0.05, 0.05) ** 3)
    emf = levels.emf_volts(-10.0)
    _, output = clipped.solve(emf)
    position = {k: index for index, k in enumerate(levels.bins())}
    cubic = 0.75 * CUBIC * (DRIVE * emf) ** 3 * GAIN
    assert 2 * abs(output[position[levels.IM3_BINS[0]]]) < 0.5 * cubic


def test_a_balance_that_does_not_settle_fails():
    with pytest.raises(RuntimeError, match="did not converge"):
        balance(feedback=-1e6).solve(levels.emf_volts(-10.0), iterations=5)
