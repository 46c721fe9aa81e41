import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_records  # noqa: E402

RECORD_S = 2e-6
F_LO = 5.5e9


def upconverted(tone, low_product, high_product, offsets=(4, 5, 3, 6)):
    """LO times a baseband of two tones and their products, sampled as the model records it."""
    t = np.linspace(0, RECORD_S, 11000 * 16 + 1)
    baseband = (tone * np.cos(2 * math.pi * 4 / RECORD_S * t) + tone * np.cos(2 * math.pi * 5 / RECORD_S * t)
                + low_product * np.cos(2 * math.pi * 3 / RECORD_S * t)
                + high_product * np.cos(2 * math.pi * 6 / RECORD_S * t))
    return t, baseband * np.cos(2 * math.pi * F_LO * t)


def test_im3_of_a_known_spectrum_either_product_worse():
    for low, high, expected in ((1e-3, 1e-4, -60.0), (1e-4, 1e-3, -60.0)):
        t, signal = upconverted(1.0, low, high)
        levels = {k: abs(v) for k, v in model_records.spectrum_lines(t, signal, F_LO, RECORD_S).items()}
        worst, sideband = model_records.im3_and_sidebands(levels)
        assert worst == pytest.approx(expected, abs=0.05)
        assert sideband == pytest.approx(0.0, abs=0.01)


def test_im3_and_sidebands_picks_the_worse_side():
    levels = {4: 1.0, 5: 1.0, 3: 1e-3, 6: 1e-4, -4: 0.5, -5: 1.0, -3: 1e-4, -6: 1e-4}
    worst, sideband = model_records.im3_and_sidebands(levels)
    assert worst == pytest.approx(-60.0, abs=1e-9)
    assert sideband == pytest.approx(20 * math.log10(2), abs=1e-9)
    mirrored = {-offset: level for offset, level in levels.items()}
    assert model_records.im3_and_sidebands(mirrored) == pytest.approx((worst, sideband))


def test_im3_and_sidebands_refuses_a_missing_line():
    levels = {4: 1.0, 5: 1.0, 3: 1e-3, 6: 1e-4, -4: 1.0, -5: 1.0, -3: 1e-4}
    with pytest.raises(model_records.RecordError):
        model_records.im3_and_sidebands(levels)
    levels[-6] = 1e-4
    levels[5] = 0.0
    with pytest.raises(model_records.RecordError):
        model_records.im3_and_sidebands(levels)
