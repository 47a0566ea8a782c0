import math
import os
import re

import pytest

from conftest import ROOT, run_ngspice


def zout_deck(dut_line):
    with open(os.path.join(ROOT, "benches/zout.sp")) as handle:
        text = handle.read()
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    text = text.replace(".include spice/kardix_core.spice", f".include {ROOT}/tests/cases/zout_known.sp")
    text = re.sub(r"^xdut .*$", dut_line, text, flags=re.MULTILINE)
    return text.replace(".param pwr0=1", ".param vdd=3.3 vddd=1.8\n.param pwr0=1", 1)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE)}


def expected_kohm(freq):
    return 100.0 / math.sqrt(1 + (2 * math.pi * freq * 1e-12 * 1e5) ** 2)


def test_known_impedance(tmp_path):
    line = "xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 zout_known"
    result = run_ngspice(zout_deck(line), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["zout_1mhz_kohm"] == pytest.approx(expected_kohm(1e6), rel=0.01)
    assert values["zout_10mhz_kohm"] == pytest.approx(expected_kohm(1e7), rel=0.01)


def test_missing_driver_fails_its_figure(tmp_path):
    result = run_ngspice(zout_deck("* no driver"), tmp_path)
    values = figures(result.stdout)
    assert values.get("zout_1mhz_kohm", 0) == 0
    assert values.get("zout_10mhz_kohm", 0) == 0


def test_driver_without_x_current_fails_its_figure(tmp_path):
    line = "xdut vdd 0 vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5 zout_known"
    deck = zout_deck(line)
    case = os.path.join(tmp_path, "dead.sp")
    with open(os.path.join(ROOT, "tests/cases/zout_known.sp")) as handle:
        text = handle.read().replace("gx vdd xs inp vrx 6.25m", "gx vdd xs inp vrx 0")
    with open(case, "w") as handle:
        handle.write(text)
    deck = deck.replace(f"{ROOT}/tests/cases/zout_known.sp", case)
    values = figures(run_ngspice(deck, tmp_path).stdout)
    assert values["zout_1mhz_kohm"] == 0
