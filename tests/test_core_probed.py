import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
spec = importlib.util.spec_from_file_location("gen_core_probed", os.path.join(ROOT, "tools", "gen_core_probed.py"))
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def opamp_ports():
    return generator.subckt_ports(read(generator.OPAMP), "tx_opamp")


def core_lines():
    return read(generator.CORE).splitlines()


# the committed copy

def test_committed_file_is_current():
    assert read(generator.OUTPUT) == generator.generate(), \
        "benches/tb_core_probed.sp is stale, run python3 tools/gen_core_probed.py"


def test_only_the_opamp_and_the_subckt_lines_differ():
    core = core_lines()
    probed = generator.generate().splitlines()[2:]
    assert len(probed) == len(core)
    changed = [k for k, (old, new) in enumerate(zip(core, probed)) if old != new]
    kinds = sorted(core[k].split()[-1] if core[k].startswith("X") else core[k].split()[0] for k in changed)
    assert kinds == [".ends", ".subckt", "tx_opamp"]


def test_probed_nets_are_split_at_the_opamp():
    lines = generator.generate().splitlines()
    ports = opamp_ports()
    amp = next(line.split() for line in lines if line.split() and line.split()[-1] == "tx_opamp")
    for pin in generator.PROBED:
        assert amp[1 + ports.index(pin)].endswith("_amp")
    header = next(line.split() for line in lines if line.startswith(".subckt"))
    assert header[1] == "tx_core_probed"
    assert header[-6:] == ["sump", "sump_amp", "sumn", "sumn_amp", "cmc", "cmc_amp"]


def test_stab_deck_fills_every_pin():
    header = next(line.split() for line in generator.generate().splitlines() if line.startswith(".subckt"))
    instance = next(line.split() for line in read("benches/stab.sp").splitlines()
                    if line.split() and line.split()[-1] == "tx_core_probed")
    assert len(instance) - 2 == len(header) - 2


# faults in tx_core

def test_missing_opamp_fails():
    core = "\n".join(line for line in core_lines() if "tx_opamp" not in line)
    with pytest.raises(generator.GenerateError):
        generator.probed(core, opamp_ports())


def test_opamp_short_of_a_pin_fails():
    core = "\n".join(line.replace(" cmfb_en tx_opamp", " tx_opamp") for line in core_lines())
    with pytest.raises(generator.GenerateError):
        generator.probed(core, opamp_ports())


def test_opamp_with_a_pin_too_many_fails():
    core = "\n".join(line.replace(" cmfb_en tx_opamp", " cmfb_en vss tx_opamp") for line in core_lines())
    with pytest.raises(generator.GenerateError):
        generator.probed(core, opamp_ports())


def test_two_opamps_fail():
    lines = core_lines()
    amp = next(line for line in lines if line.endswith("tx_opamp"))
    core = "\n".join(lines + [amp.replace("Xamp", "Xamp2", 1)])
    with pytest.raises(generator.GenerateError):
        generator.probed(core, opamp_ports())


def test_opamp_without_cmc_pin_fails():
    ports = [port if port != "cmc" else "ctl" for port in opamp_ports()]
    with pytest.raises(generator.GenerateError):
        generator.probed(read(generator.CORE), ports)


def test_missing_core_fails(tmp_path):
    with pytest.raises(OSError):
        generator.generate(str(tmp_path))
