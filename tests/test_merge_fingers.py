import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X" and len(fields) > 5 and fields[5].startswith("sg13_lv"):
            found[fields[0]] = (fields[1:5], {k: merge_fingers.number(v) for k, v in
                                                (item.split("=") for item in fields[6:]) if k != "pre_layout"})
    return found


def test_fingers_merge_into_schematic_instances():
    merged = devices(merge_fingers.merge(read("merge_extracted.spice"), read("merge_schematic.spice"), "blk"))
    assert set(merged) == {"XM3", "XM5a", "XM5b", "X6"}
    pins, size = merged["XM3"]
    assert pins == ["outp", "gp", "vss", "vss"]
    assert size["w"] == pytest.approx(20e-6)
    assert size["ng"] == 2
    # outp carries 1p from X0's drain and 1p from X1's source, vss 2p and 2p
    assert size["ad"] == pytest.approx(2e-12)
    assert size["as"] == pytest.approx(4e-12)
    assert size["pd"] == pytest.approx(20e-6)
    # the four copy fingers split evenly over the two copies: mp 1+1+1+1, vss 2+3+2+2
    for name in ("XM5a", "XM5b"):
        pins, size = merged[name]
        assert pins == ["mp", "gp", "vss", "vss"]
        assert size["w"] == pytest.approx(20e-6)
        assert size["ad"] == pytest.approx(2e-12)
        assert size["as"] == pytest.approx(4.5e-12)


def test_capacitors_and_dummy_kept():
    text = merge_fingers.merge(read("merge_extracted.spice"), read("merge_schematic.spice"), "blk")
    assert "C0 gp vss 12.5f" in text and "C1 outp mp 3f" in text
    pins, size = devices(text)["X6"]
    assert pins == ["vss", "vss", "vss", "vss"]
    assert size["w"] == pytest.approx(2e-6)


def test_width_that_differs_fails():
    schematic = read("merge_schematic.spice").replace("XM3 outp gp vss vss sg13_lv_nmos w=20u", "XM3 outp gp vss vss sg13_lv_nmos w=40u")
    with pytest.raises(merge_fingers.MergeError, match="XM3"):
        merge_fingers.merge(read("merge_extracted.spice"), schematic, "blk")


def test_finger_with_no_schematic_device_fails():
    extracted = read("merge_extracted.spice").replace("X6 vss vss vss vss", "X6 mp vss outp vss")
    with pytest.raises(merge_fingers.MergeError, match="match no schematic device"):
        merge_fingers.merge(extracted, read("merge_schematic.spice"), "blk")


def test_schematic_device_with_no_fingers_fails():
    schematic = read("merge_schematic.spice").replace(".ends blk", "XM9 outp mp vss vss sg13_lv_nmos w=1u l=1u\n.ends blk")
    with pytest.raises(merge_fingers.MergeError, match="XM9"):
        merge_fingers.merge(read("merge_extracted.spice"), schematic, "blk")


def test_garbled_and_wrong_cell_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(read("merge_extracted.spice").replace("w=10u", "w=ten", 1), read("merge_schematic.spice"), "blk")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(read("merge_extracted.spice").replace(".ends", ""), read("merge_schematic.spice"), "blk")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(read("merge_extracted.spice"), read("merge_schematic.spice"), "other")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, merge_fingers.__file__, "blk", str(tmp_path / "none.spice"),
                             os.path.join(CASES, "merge_schematic.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
