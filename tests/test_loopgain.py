import cmath
import math
import os
import shutil

import pytest

import loopgain
from conftest import ROOT, run_ngspice


def analytic_margin(gain, zout, rin, pole1, pole2):
    low = abs(gain) * rin / (rin + zout)
    freq = 10.0
    while freq < 1e9:
        loop = low / (1 + 1j * freq / pole1) / (1 + 1j * freq / pole2)
        if abs(loop) < 1:
            return 180 + math.degrees(cmath.phase(loop))
        freq *= 1.0001
    raise AssertionError("no crossover")


def known_deck(**params):
    with open(os.path.join(ROOT, "tests/cases/tian_known.sp")) as handle:
        text = handle.read()
    for key, value in params.items():
        text = text.replace(f"{key}=", f"{key}_default=", 1) + ""
        text = text.replace(".param ", f".param {key}={value} ", 1)
    return text


@pytest.mark.parametrize("zout,rin,pole2", [("1k", "10k", "2meg"), ("10k", "1k", "300k")])
def test_known_loop_matches_analysis(tmp_path, zout, rin, pole2):
    deck = known_deck(zout=zout, rin=rin, f2=pole2)
    result = run_ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stderr
    margin, _ = loopgain.case_margin(tmp_path, "known")
    value = {"1k": 1e3, "10k": 1e4, "2meg": 2e6, "300k": 3e5}
    expected = analytic_margin(1000, value[zout], value[rin], 1e3, value[pole2])
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_is_refused(tmp_path):
    result = run_ngspice(known_deck(gain="1000"), tmp_path)
    assert result.returncode == 0
    with pytest.raises(loopgain.ProbeError, match="not positive"):
        loopgain.case_margin(tmp_path, "known")


def test_worst_case_is_reported_in_both_orders(tmp_path, capsys):
    for name, pole2 in [("wide", "2meg"), ("narrow", "300k")]:
        folder = tmp_path / name
        folder.mkdir()
        assert run_ngspice(known_deck(f2=pole2), folder).returncode == 0
        for suffix in ("_v.txt", "_i.txt"):
            shutil.copy(folder / ("known" + suffix), tmp_path / (name + suffix))
    worst = loopgain.case_margin(tmp_path, "narrow")[0]
    for order in ("wide,narrow", "narrow,wide"):
        assert loopgain.main(["--dir", str(tmp_path), "--figure", "pm=" + order]) == 0
        printed = capsys.readouterr().out
        assert f"pm = {worst:.3f}" in printed


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert loopgain.main(["--dir", str(tmp_path), "--figure", "pm=absent"]) == 1
    (tmp_path / "bad_v.txt").write_text("frequency v(l) v(l) v(r) v(r)\n1 2 3\n4 5 6\n7 8 9\n")
    (tmp_path / "bad_i.txt").write_text("frequency i i\n1 0 0\n2 0 0\n3 0 0\n")
    assert loopgain.main(["--dir", str(tmp_path), "--figure", "pm=bad"]) == 1
    assert "pm =" not in capsys.readouterr().out
