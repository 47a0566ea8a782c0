#!/usr/bin/env python3
"""SAR trim on the transistor driver against the best code of a 64-code AC sweep.

Runs benches/sar_sweep.sp and benches/sar_run.sp with the sign-off header and netlist of the
corner, and prints sar_code, best_code and code_err = |sar_code - best_code|.
"""
import os
import re
import subprocess
import sys

TARGET_UA = 500.0
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


class TrimError(Exception):
    pass


def best_code(amplitudes):
    """Code whose amplitude lies nearest the target; the lower code wins a tie."""
    if sorted(amplitudes) != list(range(64)):
        missing = sorted(set(range(64)) - set(amplitudes))
        raise TrimError(f"sweep is missing codes {missing[:8]}")
    return min(range(64), key=lambda code: (abs(amplitudes[code] - TARGET_UA), code))


def parse_sweep(text):
    amplitudes = {}
    for line in text.splitlines():
        if line.startswith("sweep_amp_ua"):
            match = re.fullmatch(r"sweep_amp_ua (\d+) " + NUMBER, line.strip())
            if not match:
                raise TrimError(f"unparsed sweep line: {line!r}")
            amplitudes[int(match.group(1))] = float(match.group(2))
    return amplitudes


# nets of the trim path, whose levels follow the code, and the bench's own sources
CODE_NETS = re.compile(r"(xdut\.(sel_(hi|lo)\d|t\d|tb\d|xls\d\..*|xdec(lo|hi)\..*|xrx\..*)|trim\d|trs\d)")
NODE = re.compile(r"[A-Za-z0-9_.]+")


def nodesets(text):
    """.nodeset lines from the node voltages that 'print all' gives after an operating point,
    leaving out the trim path. Each code's operating point then starts next to the analog solution
    and needs no gmin stepping, which is what made the 64-code sweep slow."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+) = " + NUMBER + r"\s*", line)
        if not match or "#" in match.group(1):
            continue
        name = match.group(1)
        if not NODE.fullmatch(name) or CODE_NETS.fullmatch(name):
            continue
        lines.append(f".nodeset v({name})={float(match.group(2)):.6g}")
    if not any(line.startswith(".nodeset v(xdut.x)=") for line in lines):
        raise TrimError("the operating point gives no voltage for x")
    return "\n".join(lines)


def check_sweep(text):
    """A working driver keeps out within 50 mV of vcm and every code within 10 % of 80 mV / R_tap."""
    figures = {}
    for name in ("codes_out_offset_mv", "codes_gm_error_pct"):
        match = re.search(rf"^{name} = {NUMBER}\s*$", text, flags=re.MULTILINE)
        if not match:
            raise TrimError(f"the sweep gives no {name}")
        figures[name] = float(match.group(1))
    if abs(figures["codes_out_offset_mv"]) > 50:
        raise TrimError(f"out sits {figures['codes_out_offset_mv']:g} mV from vcm")
    if figures["codes_gm_error_pct"] > 10:
        raise TrimError(f"a code is {figures['codes_gm_error_pct']:g} % off 80 mV / R_tap")


def code_from_pins(text, vddd):
    """Final code from the trim pin voltages; a pin between 30 % and 70 % of vddd is no bit."""
    volts = {}
    for line in text.splitlines():
        match = re.match(r"\s*final_(trim[0-5]|dones)\s*=\s*" + NUMBER, line)
        if match:
            volts[match.group(1)] = float(match.group(2))
    code = 0
    for pin in ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "dones"]:
        if pin not in volts:
            raise TrimError(f"no final voltage for {pin}")
        level = volts[pin] / vddd
        if 0.3 < level < 0.7:
            raise TrimError(f"{pin} is at {volts[pin]:.3f} V, neither 0 nor 1")
        if pin.startswith("trim") and level >= 0.7:
            code += 1 << int(pin[-1])
    if volts["dones"] / vddd < 0.7:
        raise TrimError("done never rose")
    return code


def run_deck(deck, header, netlist, folder, name, replace=None):
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    # the deck runs in its own folder, so project paths are made absolute
    body = re.sub(r"^\.include (?!/)", ".include " + os.getcwd() + "/", body, flags=re.MULTILINE)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {name} (exit {result.returncode})")
    return result.stdout


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        print(f"sar_trim: {missing} is not set", file=sys.stderr)
        return 1
    root = os.getcwd()
    vvp = os.path.join(root, "build/rtl/sar_trim_tb")
    if not os.path.isfile(vvp):
        print(f"sar_trim: {vvp} is not built (make rtl)", file=sys.stderr)
        return 1
    try:
        start = run_deck("benches/sar_op.sp", header, netlist, folder, "operating_point")
        sweep = run_deck("benches/sar_sweep.sp", header, netlist, folder, "sweep",
                         {"\n.control\n": "\n" + nodesets(start) + "\n.control\n"})
        check_sweep(sweep)
        best = best_code(parse_sweep(sweep))
        run = run_deck("benches/sar_run.sp", header, netlist, folder, "sar", {"SAR_VVP": vvp})
        code = code_from_pins(run, vddd)
    except TrimError as error:
        print(f"sar_trim: {error}", file=sys.stderr)
        return 1
    print(f"best_code = {best}")
    print(f"sar_code = {code}")
    print(f"code_err = {abs(code - best)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
