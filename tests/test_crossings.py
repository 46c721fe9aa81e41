import importlib.util
import os

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "crossings.py")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "crossings")

# the tool reads the configuration relative to the project's root when it loads
previous = os.getcwd()
os.chdir(ROOT)
try:
    spec = importlib.util.spec_from_file_location("crossings", TOOL)
    crossings = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(crossings)
finally:
    os.chdir(previous)

MAIN = "signoff/txmod.toml"


def supply_crossing(name="ff_hot_1v14", corner="ff_hot", vdd=1.14):
    return crossings.Crossing(name, MAIN, corner, [f"vdd={vdd}", f"vdd_lo={vdd}"], corner[:2], "bcs", 85, vdd)


def recorded(name, corner, status=0):
    """A wake run at a supply crossing, read back from its recorded log and values.csv."""
    run = crossings.Run("wake", supply_crossing(name, corner), CASES)
    run.status = status
    run.seconds = 33.0
    crossings.collect(run)
    return run


def row(run, name):
    found = [entry for entry in run.rows if entry["row"] == name]
    assert len(found) == 1
    return found[0]


# the figure that signoff printed but did not judge

def test_supply_crossing_figures_are_read():
    run = recorded("ff_hot_1v14", "ff_hot")
    assert run.figures == "t_wake_ns=491.63, cm_end_v=0.34906, cm_error_mv=0.93584"
    assert row(run, "wakeup")["value"] == "491.627"
    assert row(run, "wakeup")["status"] == "met on the schematic"


def test_row_not_measured_is_not_met():
    run = recorded("ff_hot_1v14", "ff_hot")
    assert row(run, "wake_cm")["status"] == "not measured"
    assert row(run, "wake_cm")["value"] == ""
    assert crossings.outcome(run) == "not measured"


def test_report_gives_the_reason(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = recorded("ff_hot_1v14", "ff_hot")
    path = tmp_path / "crossings.md"
    crossings.report([run], ["wake"], str(path))
    text = path.read_text()
    line = [entry for entry in text.splitlines() if entry.startswith("| ff_hot_1v14 | wake | wake_cm |")]
    assert len(line) == 1
    assert "not measured: cm_error_mv is 0.93584 against at most 30 mV" in line[0]
    assert "0 of 1 runs met every binding row" in text


def test_report_gives_log_paths_from_the_root(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = recorded("ff_hot_1v14", "ff_hot")
    log = os.path.join(ROOT, "build", "crossings", "model", "core.log")
    row(run, "wake_cm")["text"] = f"deck core: ngspice exited 1, see {log}"
    path = tmp_path / "crossings.md"
    crossings.report([run], ["wake"], str(path))
    text = path.read_text()
    assert "see build/crossings/model/core.log" in text
    assert f"see {log}" not in text


def test_main_fails_on_a_row_not_measured(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(crossings, "CROSSINGS", [supply_crossing()])

    def replay(run):
        run.status = 0
        run.seconds = 33.0
        crossings.collect(run)
        return run

    monkeypatch.setattr(crossings, "execute", replay)
    doc = tmp_path / "crossings.md"
    assert crossings.main(["crossings.py", "wake", "--out", CASES, "--doc", str(doc)]) == 1
    assert "| ff_hot_1v14 | wake | not measured |" in doc.read_text()


# known outcomes

def test_all_rows_met():
    run = recorded("ss_cold_1v26", "ss_cold")
    assert [entry["value"] for entry in run.rows] == ["522.637", "15.7064"]
    assert crossings.outcome(run) == "met"


def test_missed_row():
    run = recorded("ss_bcs_hot", "ss_bcs_hot")
    assert row(run, "wake_cm")["value"] == "51.8869"
    assert crossings.outcome(run) == "missed"


@pytest.mark.parametrize("statuses", [("missed on the schematic", "not measured"),
                                      ("not measured", "missed on the schematic")])
def test_missed_ranks_above_not_measured_in_either_order(statuses):
    run = recorded("ss_cold_1v26", "ss_cold")
    for entry, status in zip(run.rows, statuses):
        entry["status"] = status
    assert crossings.outcome(run) == "missed"


@pytest.mark.parametrize("first", [True, False])
def test_one_row_not_measured_in_either_order(first):
    run = recorded("ss_cold_1v26", "ss_cold")
    run.rows[0 if first else 1]["status"] = "not measured"
    assert crossings.outcome(run) == "not measured"


# missing or garbled input

def test_post_failure_gives_no_figures():
    run = recorded("post_failed", "ss_cold")
    assert run.figures is None
    assert crossings.outcome(run) == "no figures"


def test_truncated_log_gives_no_figures():
    run = recorded("garbled", "ss_cold")
    assert run.rows == []
    assert crossings.outcome(run) == "no figures"


def test_missing_values_are_not_met():
    run = recorded("values_missing", "ss_cold")
    assert len(run.rows) == 2
    assert crossings.outcome(run) == "no value recorded"


def test_signoff_crash_is_not_met():
    run = recorded("ss_cold_1v26", "ss_cold", status=2)
    assert crossings.outcome(run) == "failed (exit 2)"


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        recorded("absent", "ss_cold")
