#!/usr/bin/env python3
"""Phase margin from a Tian double-injection probe.

A deck that breaks a loop writes two files per case: CASE_v.txt from the voltage-injection
run (columns: frequency, v(l) re im, v(r) re im) and CASE_i.txt from the current-injection run
(frequency, i(vinj) re im), where vinj runs from the driving node l to the loaded node r and the
current is injected into r. The loop gain follows Middlebrook's combination,
T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(l)/v(r) and Ti = -i_lr / (1 + i_lr).
"""
import argparse
import cmath
import math
import os
import sys


class ProbeError(Exception):
    pass


def read_columns(path, count):
    if not os.path.isfile(path):
        raise ProbeError(f"missing probe file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                if number == 1:
                    continue
                raise ProbeError(f"{path}:{number}: unparsed line")
            if len(values) != 1 + 2 * count:
                raise ProbeError(f"{path}:{number}: expected {1 + 2 * count} columns, got {len(values)}")
            rows.append((values[0], [complex(values[1 + 2 * k], values[2 + 2 * k]) for k in range(count)]))
    if len(rows) < 3:
        raise ProbeError(f"{path}: too few points")
    return rows


def loop_gain(voltage_rows, current_rows):
    if len(voltage_rows) != len(current_rows):
        raise ProbeError("voltage and current runs differ in length")
    result = []
    for (freq_v, (v_l, v_r)), (freq_i, (i_vinj,)) in zip(voltage_rows, current_rows):
        if abs(freq_v - freq_i) > 1e-6 * freq_v:
            raise ProbeError("voltage and current runs differ in frequency")
        if v_r == 0:
            raise ProbeError("v(r) is zero in the voltage run")
        t_v = -v_l / v_r
        i_lr = -i_vinj
        if 1 + i_lr == 0:
            t_i = complex(math.inf)
            loop = t_v
        else:
            t_i = -i_lr / (1 + i_lr)
            loop = (t_v * t_i - 1) / (t_v + t_i + 2)
        result.append((freq_v, loop))
    return result


def phase_margin(gain):
    freq0, loop0 = gain[0]
    if loop0.real <= 0:
        raise ProbeError(f"loop gain at {freq0:g} Hz is not positive (sign of the feedback)")
    if abs(loop0) <= 1:
        raise ProbeError(f"loop gain at {freq0:g} Hz is {abs(loop0):.3g}, below unity")
    phase = 0.0
    previous = loop0
    unwrapped = [(freq0, abs(loop0), math.degrees(cmath.phase(loop0)))]
    phase = unwrapped[0][2]
    for freq, loop in gain[1:]:
        step = math.degrees(cmath.phase(loop / previous))
        phase += step
        previous = loop
        unwrapped.append((freq, abs(loop), phase))
    for (f_a, m_a, p_a), (f_b, m_b, p_b) in zip(unwrapped, unwrapped[1:]):
        if m_a >= 1 > m_b:
            share = math.log(m_a) / (math.log(m_a) - math.log(m_b))
            crossover = math.exp(math.log(f_a) + share * (math.log(f_b) - math.log(f_a)))
            phase_at = p_a + share * (p_b - p_a)
            return 180.0 + phase_at, crossover
    raise ProbeError("no unity-gain crossover in the swept range")


def case_margin(folder, case):
    voltage = read_columns(os.path.join(folder, case + "_v.txt"), 2)
    current = read_columns(os.path.join(folder, case + "_i.txt"), 1)
    return phase_margin(loop_gain(voltage, current))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--figure", action="append", required=True, metavar="NAME=CASE,CASE")
    args = parser.parse_args(argv)
    failed = False
    for spec in args.figure:
        name, _, cases = spec.partition("=")
        if not name or not cases:
            parser.error(f"bad --figure {spec!r}")
        worst = None
        for case in cases.split(","):
            try:
                margin, crossover = case_margin(args.dir, case)
            except ProbeError as error:
                print(f"loopgain: {case}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{case}_pm_deg = {margin:.3f}")
            print(f"{case}_fc_hz = {crossover:.6g}")
            worst = margin if worst is None else min(worst, margin)
        if worst is not None and not failed:
            print(f"{name} = {worst:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
