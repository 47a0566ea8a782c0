import math
import os
import re

import numpy as np
import pytest

import model_fit
from conftest import ROOT, run_ngspice

KNOWN = os.path.join(ROOT, "tests/cases/model_known.sp")
KNOWN_TERMS = (2e-3, 0.5e-9, 1e-3, 0.2e-9)


def known_deck(bench_text, params=""):
    text = bench_text.replace(".include spice/kardix_core.spice", f".include {KNOWN}")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    text = re.sub(r"kardix_core$", "model_known", text, flags=re.MULTILINE)
    return f"known driver\n.param vdd=3.3 vddd=1.8 {params}\n" + text.split("\n", 1)[1]


def bench(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def fourier_table(fundamental_hz, magnitudes, vector="v(load)"):
    lines = [f"Fourier analysis for {vector}:",
             "  No. Harmonics: 10, THD: 1 %, Gridsize: 200, Interpolation Degree: 1", "",
             "Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase",
             "-------- ---------       ---------       -----           ---------       -----------"]
    for order in range(10):
        magnitude = magnitudes.get(order, 1e-9)
        lines.append(f" {order}       {order * fundamental_hz:g}  {magnitude:.9e}  0  0  0")
    return "\n".join(lines) + "\n\namp_ua = 500\n"


# transconductance and shunt of a known driver through the bench's own deck

def test_known_driver_through_the_ac_bench(tmp_path):
    result = run_ngspice(known_deck(bench("benches/model_ac.sp")), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    ac = model_fit.fit_ac(tmp_path)
    assert ac["r_out"] == pytest.approx(200e3, rel=0.01)
    assert ac["c_out"] == pytest.approx(1e-12, rel=0.01)
    assert ac["level"] == pytest.approx(1 / 160, rel=0.01)
    assert ac["f_zero"] == pytest.approx(60e6, rel=0.01)
    assert ac["f_pole"] == pytest.approx(20e6, rel=0.01)


@pytest.mark.parametrize("f_zero,f_pole", [(60e6, 20e6), (10e6, 40e6), (-50e6, 25e6)])
def test_pole_zero_fit_returns_the_known_pair(f_zero, f_pole):
    frequency = np.logspace(5, 8, 31)
    response = model_fit.pole_zero(frequency, f_zero, f_pole)
    fitted = model_fit.fit_pole_zero(frequency, response, 1e8)
    assert fitted == pytest.approx((f_zero, f_pole), rel=0.01)


def test_f3db_of_a_single_pole():
    frequency = np.logspace(5, 9, 81)
    response = 1 / (1 + 1j * frequency / 12e6)
    assert model_fit.f3db(frequency, response) == pytest.approx(12e6, rel=0.01)


def test_response_that_never_falls_fails():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(model_fit.ModelError):
        model_fit.f3db(frequency, np.ones(31))


def test_shunt_fit_of_known_r_and_c():
    frequency = np.logspace(5, 7, 21)
    impedance = 1 / (1 / 330e3 + 2j * math.pi * frequency * 0.5e-12)
    r_out, c_out = model_fit.fit_shunt(frequency, impedance)
    assert r_out == pytest.approx(330e3, rel=0.01)
    assert c_out == pytest.approx(0.5e-12, rel=0.01)


def test_load_divider_at_low_and_high_frequency():
    # 100 nF and 500 ohm against 1 Mohm: nearly all at 1 MHz, most of it lost to 1 pF at 1 GHz
    assert abs(model_fit.load_divider(1e6, 1e6, 1e-12)) == pytest.approx(0.9985, abs=1e-3)
    assert abs(model_fit.load_divider(1e9, 1e6, 1e-12)) < 0.35


# harmonic terms

def test_known_driver_through_the_harmonic_benches(tmp_path):
    outputs = []
    for frequency, periods in [("200k", 6), ("5meg", 10)]:
        deck = known_deck(bench("benches/thd.inc"), f"fsig={frequency} periods={periods}") + ".end\n"
        folder = tmp_path / frequency
        folder.mkdir()
        result = run_ngspice(deck, folder)
        assert result.returncode == 0, result.stdout + result.stderr
        outputs.append(result.stdout)
    terms, runs, notes = model_fit.fit_hd(outputs, 200e3, 1e-12)
    assert notes == []
    assert terms == pytest.approx(KNOWN_TERMS, rel=0.03)


def test_harmonic_terms_from_two_frequencies():
    a2, b2, a3, b3 = KNOWN_TERMS
    runs = []
    for frequency, x in [(200e3, 0.98), (5e6, 1.03)]:
        w = 2 * math.pi * frequency
        runs.append((frequency, x, x / 2 * math.hypot(a2, b2 * w), x * x / 4 * math.hypot(a3, b3 * w)))
    terms, notes = model_fit.fit_harmonics(runs)
    assert terms == pytest.approx(KNOWN_TERMS, rel=1e-6)
    assert notes == []
    terms, _ = model_fit.fit_harmonics(runs[::-1])
    assert terms == pytest.approx(KNOWN_TERMS, rel=1e-6)


def test_negative_square_is_clamped_with_a_note():
    # HD2 rising faster than the frequency leaves no room for a flat term
    runs = [(200e3, 1.0, 1e-4, 1e-4), (5e6, 1.0, 1.2e-2, 2e-3)]
    (a2, b2, a3, b3), notes = model_fit.fit_harmonics(runs)
    assert a2 == 0
    assert b2 > 0
    assert len(notes) == 1 and notes[0].startswith("second harmonic")


def test_drive_harmonics_undo_the_load_divider():
    magnitudes = {1: 0.25, 2: 0.25e-2, 3: 0.25e-3}
    _, x, hd2, hd3 = model_fit.drive_harmonics(model_fit.parse_fourier(fourier_table(5e6, magnitudes)),
                                               200e3, 1e-12)
    divider = [abs(model_fit.load_divider(order * 5e6, 200e3, 1e-12)) for order in (1, 2, 3)]
    assert x == pytest.approx(1.0 / divider[0], rel=1e-6)
    assert hd2 == pytest.approx(1e-2 * divider[0] / divider[1], rel=1e-6)
    assert hd3 == pytest.approx(1e-3 * divider[0] / divider[2], rel=1e-6)


def test_garbled_fourier_line_fails():
    text = fourier_table(1e6, {1: 0.25}).replace(" 2       2e+06", " 2       2e+06 x", 1)
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_fourier(text)


def test_missing_fourier_table_or_harmonic_fails():
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_fourier("thd_pct = 0.1\namp_ua = 500\n")
    text = "\n".join(line for line in fourier_table(1e6, {1: 0.25}).splitlines()
                     if not line.startswith(" 3 "))
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_fourier(text)


# tap resistance

def rtap_text(temperatures, skip=None, garble=None):
    lines = []
    for celsius in temperatures:
        for code in range(64):
            if (celsius, code) == skip:
                continue
            ohms = (120 + 80 * code / 63) * (1 + 5e-4 * (celsius - 27))
            lines.append(f"rtap_ohm {celsius:g} {code} {ohms:.6f}")
    if garble is not None:
        lines[garble] = lines[garble].replace("rtap_ohm 27", "rtap_ohm 27 ohm")
    return "\n".join(lines) + "\n"


def test_tap_resistance_and_tc1():
    table = model_fit.parse_rtap(rtap_text([27.0, 37.0]), [27.0, 37.0])
    assert table[27.0][32] == pytest.approx(120 + 80 * 32 / 63)
    assert model_fit.fit_tc1(table[27.0], table[37.0], 27.0, 37.0) == pytest.approx(5e-4, rel=1e-3)
    assert model_fit.fit_tc1(table[37.0], table[27.0], 37.0, 27.0) == pytest.approx(5e-4, rel=2e-2)


def test_second_temperature_stays_in_range():
    assert model_fit.second_temperature(27.0) == 37.0
    assert model_fit.second_temperature(0.0) == 10.0
    assert model_fit.second_temperature(85.0) == 75.0


def test_missing_or_garbled_tap_line_fails():
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_rtap(rtap_text([27.0, 37.0], skip=(37.0, 5)), [27.0, 37.0])
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_rtap(rtap_text([27.0, 37.0], garble=3), [27.0, 37.0])


def test_falling_tap_resistance_fails():
    text = rtap_text([27.0]).replace("rtap_ohm 27 10 ", "rtap_ohm 27 10 1", 1)
    with pytest.raises(model_fit.ModelError):
        model_fit.parse_rtap(text, [27.0])


# files and printed figures

def test_garbled_or_missing_sweep_file_fails(tmp_path):
    with pytest.raises(model_fit.ModelError):
        model_fit.read_response(os.path.join(tmp_path, "model_gm.txt"))
    path = os.path.join(tmp_path, "model_gm.txt")
    rows = [f" {f:e} 1.0e-3 -1.0e-6" for f in np.logspace(5, 8, 31)]
    rows[7] = " 5.0e+05 1.0e-3 nan"
    with open(path, "w") as handle:
        handle.write(" frequency gm gm\n" + "\n".join(rows) + "\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.read_response(path)


def test_missing_or_garbled_figure_fails():
    assert model_fit.figure("amp_ua = 1\namp_ua = 498.4\n", "amp_ua") == 498.4
    with pytest.raises(model_fit.ModelError):
        model_fit.figure("thd_pct = 0.09\n", "amp_ua")
    with pytest.raises(model_fit.ModelError):
        model_fit.figure("model_amp_ua = nan\n", "model_amp_ua")


def test_parameter_file_is_read_by_the_model(tmp_path):
    values = {"temp_fit": 27.0, "tc1": 5e-4, "copy_gain": 1.0, "f_zero": 60e6, "f_pole": 20e6,
              "r_out": 1e6, "c_out": 0.5e-12, "a2": 0.0, "b2": 0.0, "a3": 0.0, "b3": 0.0,
              "i_ref": 500e-6}
    rtap = [120 + 80 * code / 63 for code in range(64)]
    path = os.path.join(tmp_path, "known.params")
    with open(path, "w") as handle:
        handle.write(model_fit.params_text("tt", 27.0, values, rtap))
    output = model_fit.run_model(str(tmp_path), path)
    expected = 0.08 / rtap[32] * abs(model_fit.pole_zero(1e6, 60e6, 20e6)
                                     * model_fit.load_divider(1e6, 1e6, 0.5e-12)) * 1e6
    assert model_fit.figure(output, "model_amp_ua") == pytest.approx(expected, rel=1e-3)

    with open(path, "w") as handle:
        handle.write(model_fit.params_text("tt", 27.0, values, rtap).replace("f_pole", "f_pol"))
    with pytest.raises(model_fit.ModelError):
        model_fit.run_model(str(tmp_path), path)


def test_x_current_follows_vcm_not_vrx(tmp_path):
    values = {"temp_fit": 27.0, "tc1": 5e-4, "copy_gain": 1.0, "f_zero": 60e6, "f_pole": 20e6,
              "r_out": 1e6, "c_out": 0.5e-12, "a2": 0.0, "b2": 0.0, "a3": 0.0, "b3": 0.0,
              "i_ref": 500e-6}
    rtap = [120 + 80 * code / 63 for code in range(64)]
    path = os.path.join(tmp_path, "known.params")
    with open(path, "w") as handle:
        handle.write(model_fit.params_text("tt", 27.0, values, rtap))
    centred = model_fit.run_model(str(tmp_path), path)

    # vrx 10 mV from vcm would put 62.5 uA of DC through the tap if the model read inp - vrx
    for offset in (10.0, -10.0):
        shifted = model_fit.run_model(str(tmp_path), path, vrx_mv=offset)
        assert abs(model_fit.figure(shifted, "model_mean_ua")) < 1.0
        assert model_fit.figure(shifted, "model_amp_ua") == pytest.approx(
            model_fit.figure(centred, "model_amp_ua"), rel=1e-6)
