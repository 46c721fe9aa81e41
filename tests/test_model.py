import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

PARAMETERS = {"FEEDBACK_RATIO": 0.35, "K_MIRROR": 2.0, "G_SHUNT": 0.5e-3, "ETA": 1.2, "F_POLE": 9.5e6,
              "CUBIC_CODE0": -0.04, "CUBIC_CODE31": 0.02, "WAKE_DELAY": 20e-9, "WAKE_TAU": 30e-9}
TABLE = [0.5e-3 * 10 ** (16 / 20 * code / 31) for code in range(32)]


def expected_gm(code, amplitude=0.2):
    gm_static = PARAMETERS["K_MIRROR"] * PARAMETERS["FEEDBACK_RATIO"] * (TABLE[code] + PARAMETERS["G_SHUNT"]) / 2
    cubic = PARAMETERS["CUBIC_CODE0"] if code == 0 else PARAMETERS["CUBIC_CODE31"]
    return (4 / math.pi) * PARAMETERS["ETA"] * gm_static * (1 + cubic * amplitude ** 2)


@pytest.fixture
def package(tmp_path):
    path = tmp_path / "tx_model_params.sv"
    path.write_text(fit.package(PARAMETERS, TABLE, "test"))
    return str(path)


@pytest.mark.parametrize("code", [31, 0])
def test_model_conversion_at_dc(tmp_path, package, code):
    record = bench.run_model(str(tmp_path), package, "gm", str(tmp_path / "gm.txt"),
                             ("+amplitude=0.2", "+settle_ns=1000", "+periods=55", f"+code={code}"))
    t_positive, positive = bench.split(record, 0)
    t_negative, negative = bench.split(record, 1)
    frequency = 55 / (t_positive[-1] - t_positive[0])
    gm = fit.conversion_gm(t_positive, positive, t_negative, negative, frequency, 55, 0.4)
    assert gm == pytest.approx(expected_gm(code), rel=2e-3)


def test_model_refuses_an_unknown_mode(tmp_path, package):
    with pytest.raises(bench.BenchError):
        bench.run_model(str(tmp_path), package, "nomode", str(tmp_path / "x.txt"))
