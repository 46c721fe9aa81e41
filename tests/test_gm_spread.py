import importlib.util
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "gm_spread.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

spec = importlib.util.spec_from_file_location("gm_spread", TOOL)
gm_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm_spread)


def case(name):
    return os.path.join(CASES, f"gm_spread_{name}.csv")


def worst(name):
    return gm_spread.worst(gm_spread.spread(gm_spread.read(case(name))))


# known answers

def test_reads_only_the_gm_row():
    figures = gm_spread.read(case("within"))
    assert sorted(figures) == sorted(gm_spread.CORNERS)
    assert figures["tt"] == (4.0, "mS", "schematic")


def test_corner_at_1p9_db_passes():
    corner, distance = worst("within")
    assert corner == "ff_cold"
    assert distance == pytest.approx(1.9, abs=1e-6)
    assert gm_spread.main(["gm_spread", case("within")]) == 0


def test_corner_at_2p1_db_above_fails():
    assert worst("above") == ("ff_cold", pytest.approx(2.1, abs=1e-6))
    assert gm_spread.main(["gm_spread", case("above")]) == 1


def test_corner_at_2p1_db_below_fails():
    assert worst("below") == ("ss_hot", pytest.approx(-2.1, abs=1e-6))
    assert gm_spread.main(["gm_spread", case("below")]) == 1


def test_factor_of_two_is_6_db():
    assert worst("double") == ("ff_hot", pytest.approx(20 * math.log10(2), abs=1e-9))
    assert gm_spread.main(["gm_spread", case("double")]) == 1


# worst of unequal values

def test_worst_above_tt_beats_a_smaller_one_below():
    assert worst("worst_above") == ("ff_cold", pytest.approx(1.5, abs=1e-6))


def test_worst_below_tt_beats_a_smaller_one_above():
    assert worst("worst_below") == ("ss_hot", pytest.approx(-1.5, abs=1e-6))


# inputs that must fail

@pytest.mark.parametrize("name", ["missing", "no_corner", "no_tt", "garbled", "truncated", "twice"])
def test_bad_input_fails(name):
    assert gm_spread.main(["gm_spread", case(name)]) == 1


def test_tt_is_not_taken_from_another_row():
    with pytest.raises(gm_spread.SpreadError, match="tt"):
        gm_spread.spread(gm_spread.read(case("no_tt")))


def test_command_exit_status():
    passed = subprocess.run([sys.executable, TOOL, case("within")], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, TOOL, case("missing")], capture_output=True, text=True)
    assert passed.returncode == 0 and "met" in passed.stdout
    assert failed.returncode != 0 and "no " in failed.stderr
