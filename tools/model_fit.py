#!/usr/bin/env python3
"""Parameters of the real-number driver model from block benches at one corner, and the model
against the transistors on the load current amplitude at 1 MHz.

Run by signoff as the command of bench model. Prints amp_1mhz_diff_pct and the fitted figures,
and leaves the corner's parameter file in $SIGNOFF_DIR/kardix.params.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from sar_trim import TrimError, run_deck

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = 64
FIT_CODE = 32
I_REF = 500e-6
R_LOAD = 500.0
C_BLOCK = 100e-9
SHUNT_BAND = (100e3, 10e6)
BAND_OVER_F3DB = 2.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HD_DECKS = [("benches/model_hd200k.sp", "hd200k"), ("benches/model_hd5m.sp", "hd5m")]


class ModelError(Exception):
    pass


def second_temperature(celsius):
    """10 K above the corner, or below it where that would leave the 0 to 85 C range."""
    return celsius + 10.0 if celsius + 10.0 <= 85.0 else celsius - 10.0


def parse_rtap(text, temperatures):
    """R_tap of every code at each temperature, from the rtap_ohm lines of model_rtap.sp."""
    table = {celsius: {} for celsius in temperatures}
    for line in text.splitlines():
        if not line.startswith("rtap_ohm"):
            continue
        match = re.fullmatch(rf"rtap_ohm ({NUMBER}) (\d+) ({NUMBER})", line.strip())
        if not match:
            raise ModelError(f"unparsed R_tap line: {line!r}")
        celsius, code, ohms = float(match.group(1)), int(match.group(2)), float(match.group(3))
        found = [t for t in temperatures if abs(t - celsius) < 1e-6]
        if not found or code >= CODES:
            raise ModelError(f"R_tap line for no run of this bench: {line!r}")
        table[found[0]][code] = ohms
    for celsius, codes in table.items():
        if sorted(codes) != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(codes))
            raise ModelError(f"R_tap at {celsius:g} C is missing codes {missing[:8]}")
        values = [codes[code] for code in range(CODES)]
        if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise ModelError(f"R_tap at {celsius:g} C is not positive and rising with the code")
    return {celsius: [codes[code] for code in range(CODES)] for celsius, codes in table.items()}


def fit_tc1(rtap_first, rtap_second, first_celsius, second_celsius):
    """Least-squares tc1 of R(T2) = R(T1) (1 + tc1 (T2 - T1)) over every code."""
    first = np.asarray(rtap_first, dtype=float)
    second = np.asarray(rtap_second, dtype=float)
    span = second_celsius - first_celsius
    if span == 0 or first.shape != second.shape:
        raise ModelError("tc1 needs two temperatures and the same codes at both")
    return float(np.sum(first * (second - first)) / (np.sum(first * first) * span))


def read_response(path):
    """Frequency and complex values from an ngspice wrdata file with one complex vector."""
    if not os.path.isfile(path):
        raise ModelError(f"{path} was not written")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise ModelError(f"{path} has no wrdata header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ModelError(f"unparsed line in {path}: {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise ModelError(f"{path} has {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path} is not in rising frequency")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit_shunt(frequency, impedance, band=SHUNT_BAND):
    """R parallel C by least squares on the admittance. Every point has the same weight, so the
    fit follows the top of the band, where the shunt takes a share of the load current; below
    a few hundred kilohertz the common-mode loop leaves a real part of either sign."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1.0 / np.asarray(impedance, dtype=complex)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few impedance points in the shunt band")
    y = admittance[inside]
    omega = 2 * math.pi * frequency[inside]
    conductance = np.mean(y.real)
    capacitance = np.sum(omega * y.imag) / np.sum(omega**2)
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"shunt fit gives G = {conductance:.3g} S and C = {capacitance:.3g} F")
    return 1.0 / conductance, capacitance


def load_divider(frequency, r_out, c_out, r_load=R_LOAD, c_block=C_BLOCK):
    """Share of the drive current that reaches the load branch."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    shunt = 1.0 / (1.0 / r_out + s * c_out)
    return shunt / (shunt + r_load + 1.0 / (s * c_block))


def pole_zero(frequency, f_zero, f_pole):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1 + s / (2 * math.pi * f_zero)) / (1 + s / (2 * math.pi * f_pole))


def f3db(frequency, response):
    """First fall of |response| through 0.7071 of its first point, by log interpolation."""
    magnitude = np.abs(response) / abs(response[0])
    for index in range(1, len(magnitude)):
        if magnitude[index - 1] >= 1 / math.sqrt(2) > magnitude[index]:
            low, high = magnitude[index - 1], magnitude[index]
            share = (low - 1 / math.sqrt(2)) / (low - high)
            return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)
    raise ModelError("the response never falls to -3 dB")


def fit_pole_zero(frequency, response, f_max):
    """f_zero and f_pole of (1 + s/wz)/(1 + s/wp) on the complex response up to f_max."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = frequency <= f_max * 1.001
    if np.count_nonzero(inside) < 4:
        raise ModelError("too few points below the fit limit")
    s = 2j * math.pi * frequency[inside]
    h = response[inside]

    # linear start: h (1 + s p) = 1 + s z, with z = 1/wz and p = 1/wp
    matrix = np.column_stack([s, -s * h])
    solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                               np.concatenate([(h - 1).real, (h - 1).imag]), rcond=None)[0]
    z, p = float(solution[0]), float(solution[1])

    # Levenberg-Marquardt on the complex error, a fixed number of steps
    scale = 1.0 / (2 * math.pi * f_max)
    damping = 1e-3
    for _ in range(100):
        model = (1 + s * z) / (1 + s * p)
        error = model - h
        jacobian = np.column_stack([s / (1 + s * p), -(1 + s * z) * s / (1 + s * p) ** 2]) * scale
        stacked = np.vstack([jacobian.real, jacobian.imag])
        residual = np.concatenate([error.real, error.imag])
        normal = stacked.T @ stacked
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -stacked.T @ residual)
        trial_z, trial_p = z + step[0] * scale, p + step[1] * scale
        trial = (1 + s * trial_z) / (1 + s * trial_p) - h
        if np.sum(np.abs(trial) ** 2) < np.sum(np.abs(error) ** 2):
            z, p = trial_z, trial_p
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 4
    if p <= 0 or z == 0:
        raise ModelError(f"pole-zero fit gives 1/wz = {z:.3g} s and 1/wp = {p:.3g} s")
    return 1.0 / (2 * math.pi * z), 1.0 / (2 * math.pi * p)


def parse_fourier(text, vector="v(load)"):
    """Magnitude and phase of harmonics 0 to 9 of one vector from an ngspice fourier table."""
    lines = text.splitlines()
    heading = f"Fourier analysis for {vector}:"
    starts = [index for index, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} fourier tables for {vector}")
    harmonics = {}
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or not fields[0].isdigit():
            if harmonics:
                break
            continue
        if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
            raise ModelError(f"unparsed fourier line: {line!r}")
        harmonics[int(fields[0])] = (float(fields[1]), float(fields[2]), float(fields[3]))
    if sorted(harmonics) != list(range(10)):
        raise ModelError(f"fourier table of {vector} has harmonics {sorted(harmonics)}")
    return harmonics


def figure(text, name):
    """Last value printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not values:
        raise ModelError(f"no {name} in the output")
    if not re.fullmatch(NUMBER, values[-1]):
        raise ModelError(f"{name} = {values[-1]} is not a number")
    return float(values[-1])


def drive_harmonics(harmonics, r_out, c_out, r_load=R_LOAD):
    """Fundamental of the drive current over i_ref, and its HD2 and HD3, from the load's table."""
    fundamental_hz = harmonics[1][0]
    drive = {}
    for order in (1, 2, 3):
        frequency, magnitude, _ = harmonics[order]
        if abs(frequency - order * fundamental_hz) > 1e-6 * frequency:
            raise ModelError(f"harmonic {order} lies at {frequency:g} Hz")
        drive[order] = magnitude / r_load / abs(load_divider(frequency, r_out, c_out, r_load))
    if drive[1] <= 0:
        raise ModelError("no fundamental")
    return fundamental_hz, drive[1] / I_REF, drive[2] / drive[1], drive[3] / drive[1]


def solve_pair(points):
    """A and B of y = A + B w^2 through two points (w, y); a negative one is clamped to zero
    and the other refitted by least squares. Returns A, B and the notes."""
    (w1, y1), (w2, y2) = points
    if w1 == w2:
        raise ModelError("the two harmonic runs are at one frequency")
    b = (y2 - y1) / (w2**2 - w1**2)
    a = y1 - b * w1**2
    notes = []
    if a < 0:
        notes.append(f"the frequency-independent term came out at {a:.3g} and is set to zero")
        a = 0.0
        b = (y1 * w1**2 + y2 * w2**2) / (w1**4 + w2**4)
    if b < 0:
        notes.append(f"the slope term came out at {b:.3g} and is set to zero")
        b = 0.0
        a = (y1 + y2) / 2
    return a, b, notes


def fit_harmonics(runs):
    """a2, b2, a3 and b3 from two runs of (frequency, X, HD2, HD3) of the drive current."""
    if len(runs) != 2:
        raise ModelError("the harmonic terms need exactly two runs")
    second = [(2 * math.pi * f, (2 * hd2 / x) ** 2) for f, x, hd2, hd3 in runs]
    third = [(2 * math.pi * f, (4 * hd3 / x**2) ** 2) for f, x, hd2, hd3 in runs]
    a2, b2, notes2 = solve_pair(second)
    a3, b3, notes3 = solve_pair(third)
    notes = [f"second harmonic: {note}" for note in notes2]
    notes += [f"third harmonic: {note}" for note in notes3]
    return (math.sqrt(a2), math.sqrt(b2), math.sqrt(a3), math.sqrt(b3)), notes


def params_text(corner, temp_c, values, rtap):
    lines = [f"# generated by tools/model_fit.py for corner {corner}, {temp_c:g} C"]
    for name in ["temp_fit", "tc1", "copy_gain", "f_zero", "f_pole", "r_out", "c_out",
                 "a2", "b2", "a3", "b3", "i_ref"]:
        lines.append(f"{name} {values[name]:.9e}")
    lines += [f"rtap {code} {ohms:.9e}" for code, ohms in enumerate(rtap)]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    binary = os.path.abspath(os.path.join(folder, "kardix_driver_tb"))
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model/kardix_driver.sv"),
         os.path.join(ROOT, "model/kardix_driver_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, params, freq=1e6, vpk=0.08, code=FIT_CODE, temp_c=27.0, binary=None,
              log="model.log", vrx_mv=0.0):
    binary = binary or compile_model(folder)
    freq, vpk, temp_c = float(freq), float(vpk), float(temp_c)
    run = subprocess.run(
        ["vvp", "-n", binary, f"+params={params}", f"+freq={freq!r}", f"+vpk={vpk!r}",
         f"+code={code}", f"+temp={temp_c!r}", f"+vrx_mv={float(vrx_mv)!r}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError(f"the model run failed (exit {run.returncode}), see {log}")
    return run.stdout


def fit_ac(folder):
    """Shunt impedance, 100 kHz transconductance level and its pole and zero, from the two
    sweeps that model_ac.sp leaves in folder."""
    frequency, gm_load = read_response(os.path.join(folder, "model_gm.txt"))
    z_frequency, z_driver = read_response(os.path.join(folder, "model_zout.txt"))
    if len(frequency) != len(z_frequency) or not np.allclose(frequency, z_frequency, rtol=1e-6):
        raise ModelError("transconductance and impedance sweeps differ in frequency")
    if abs(frequency[0] - 100e3) > 1.0:
        raise ModelError(f"the sweep starts at {frequency[0]:g} Hz, not 100 kHz")
    r_out, c_out = fit_shunt(frequency, z_driver)

    gm_drive = gm_load / load_divider(frequency, r_out, c_out)
    level = abs(gm_drive[0])
    bandwidth = f3db(frequency, gm_drive)
    f_zero, f_pole = fit_pole_zero(frequency, gm_drive / level, BAND_OVER_F3DB * bandwidth)
    return {"r_out": r_out, "c_out": c_out, "level": level, "f3db": bandwidth,
            "f_zero": f_zero, "f_pole": f_pole}


def fit_hd(outputs, r_out, c_out):
    """a2, b2, a3 and b3 from the printed output of the two harmonic runs."""
    runs = []
    for text in outputs:
        amp_ua = figure(text, "amp_ua")
        if not 300 <= amp_ua <= 800:
            raise ModelError(f"a harmonic run gives a fundamental of {amp_ua:g} uA")
        runs.append(drive_harmonics(parse_fourier(text), r_out, c_out))
    terms, notes = fit_harmonics(runs)
    return terms, runs, notes


def fit_corner(folder, header, netlist, temp_c):
    """Runs the block benches and returns the model parameters, R_tap of every code, the
    harmonic runs and the notes."""
    temperatures = [temp_c, second_temperature(temp_c)]
    text = run_deck("benches/model_rtap.sp", header, netlist, folder, "rtap",
                    {"MODEL_TEMPS": " ".join(f"{t:g}" for t in temperatures)})
    rtap = parse_rtap(text, temperatures)
    tc1 = fit_tc1(rtap[temperatures[0]], rtap[temperatures[1]], *temperatures)

    run_deck("benches/model_ac.sp", header, netlist, folder, "ac")
    ac = fit_ac(folder)

    outputs = [run_deck(deck, header, netlist, folder, name) for deck, name in HD_DECKS]
    (a2, b2, a3, b3), runs, notes = fit_hd(outputs, ac["r_out"], ac["c_out"])

    values = {"temp_fit": temp_c, "tc1": tc1, "copy_gain": ac["level"] * rtap[temp_c][FIT_CODE],
              "f_zero": ac["f_zero"], "f_pole": ac["f_pole"], "r_out": ac["r_out"],
              "c_out": ac["c_out"], "a2": a2, "b2": b2, "a3": a3, "b3": b3, "i_ref": I_REF}
    return values, rtap[temp_c], {"f3db": ac["f3db"], "runs": runs}, notes


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as missing:
        print(f"model_fit: {missing} is not set or not a number", file=sys.stderr)
        return 1
    try:
        values, rtap, extra, notes = fit_corner(folder, header, netlist, temp_c)
        params = os.path.join(folder, "kardix.params")
        with open(params, "w") as handle:
            handle.write(params_text(f"{corner} ({vdd:g} V, vddd {vddd:g} V)", temp_c, values, rtap))

        model = run_model(folder, params, temp_c=temp_c)
        model_amp = figure(model, "model_amp_ua")
        model_thd = figure(model, "model_thd_pct")
        spice = run_deck("benches/thd1m.sp", header, netlist, folder, "thd1m")
        spice_amp = figure(spice, "amp_ua")
        spice_thd = figure(spice, "thd_pct")
        if not 300 <= spice_amp <= 800:
            raise ModelError(f"the transistors give {spice_amp:g} uA at 1 MHz")
    except (ModelError, TrimError, OSError, np.linalg.LinAlgError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"model_fit note: {note}")
    for code in (0, 32, 63):
        print(f"rtap_c{code}_ohm = {rtap[code]:.4f}")
    print(f"tc1_ppm_per_k = {values['tc1'] * 1e6:.2f}")
    print(f"copy_gain = {values['copy_gain']:.6f}")
    print(f"gm_f3db_mhz = {extra['f3db'] / 1e6:.3f}")
    print(f"f_zero_mhz = {values['f_zero'] / 1e6:.3f}")
    print(f"f_pole_mhz = {values['f_pole'] / 1e6:.3f}")
    print(f"r_out_kohm = {values['r_out'] / 1e3:.1f}")
    print(f"c_out_ff = {values['c_out'] * 1e15:.1f}")
    for (frequency, x, hd2, hd3), tag in zip(extra["runs"], ["hd200k", "hd5m"]):
        print(f"{tag}_hd2_pct = {hd2 * 100:.5f}")
        print(f"{tag}_hd3_pct = {hd3 * 100:.5f}")
    print(f"a2 = {values['a2']:.4e}")
    print(f"b2_ps = {values['b2'] * 1e12:.3f}")
    print(f"a3 = {values['a3']:.4e}")
    print(f"b3_ps = {values['b3'] * 1e12:.3f}")
    print(f"model_amp_ua = {model_amp:.3f}")
    print(f"spice_amp_ua = {spice_amp:.3f}")
    print(f"model_thd_pct = {model_thd:.4f}")
    print(f"spice_thd_pct = {spice_thd:.4f}")
    print(f"amp_1mhz_diff_pct = {(model_amp - spice_amp) / spice_amp * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
