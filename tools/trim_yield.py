#!/usr/bin/env python3
"""Trim yield of the model dies written by benches/trim_yield_tb.sv, as a reStructuredText page."""
import argparse
import re
import sys
import textwrap

TARGET_UA = 500.0
TEMPS = (0, 27, 85)
LIMITS_PCT = {0: 5.0, 27: 3.0, 85: 5.0}
STEP_TOLERANCE = 1e-3
BIN = 8

RUN = re.compile(
    r"run seed (\d+) dies (\d+) step_ns (\S+) gain_sigma (\S+) rtap_low (\S+) rtap_high (\S+)"
    r" params (\S+)"
)
DIE = re.compile(
    r"die (\d+) rtap (\S+) gain (\S+) code (\S+) done (\S+) amp_0 (\S+) amp_27 (\S+) amp_85 (\S+)"
)


class YieldError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise YieldError(f"unparsed number {text!r} in line {line!r}") from None


def parse_die(line):
    match = DIE.fullmatch(line)
    if not match:
        raise YieldError(f"unparsed line {line!r}")
    index, rtap, gain, code, done, *amplitudes = match.groups()
    # an unknown code or done is a failing die, not a broken file
    if re.fullmatch(r"\d+", code):
        code = int(code)
        if code > 63:
            raise YieldError(f"code {code} out of range in line {line!r}")
    elif re.fullmatch(r"[xXzZ]+", code):
        code = None
    else:
        raise YieldError(f"unparsed code {code!r} in line {line!r}")
    if done not in ("0", "1", "x", "z", "X", "Z"):
        raise YieldError(f"unparsed done {done!r} in line {line!r}")
    amplitude_ua = {temp: number(value, line) * 1e6 for temp, value in zip(TEMPS, amplitudes)}
    return {
        "index": int(index),
        "rtap": number(rtap, line),
        "gain": number(gain, line),
        "code": code,
        "done": done == "1",
        "error_pct": {temp: (value / TARGET_UA - 1.0) * 100.0 for temp, value in amplitude_ua.items()},
        "amplitude_ua": amplitude_ua,
    }


def read_run(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise YieldError("empty result file")
    match = RUN.fullmatch(lines[0])
    if not match:
        raise YieldError(f"first line is not a run line: {lines[0]!r}")
    seed, count, step, sigma, low, high, params = match.groups()
    run = {
        "seed": int(seed),
        "dies": int(count),
        "step_ns": number(step, lines[0]),
        "gain_sigma": number(sigma, lines[0]),
        "rtap_low": number(low, lines[0]),
        "rtap_high": number(high, lines[0]),
        "params": params,
    }
    if lines[-1] != "end":
        raise YieldError("the run ended before its last die")
    dies = [parse_die(line) for line in lines[1:-1]]
    if [die["index"] for die in dies] != list(range(run["dies"])):
        raise YieldError(f"expected dies 0 to {run['dies'] - 1} in order, found {len(dies)} lines")
    return run, dies


def reasons(die):
    found = []
    if die["code"] is None:
        found.append("code unknown")
    if not die["done"]:
        found.append("done low")
    for temp in TEMPS:
        error = die["error_pct"][temp]
        if not within(error, temp):
            found.append(f"{error:+.2f} % at {temp} C")
    return found


def within(error, temp):
    # rounded, so that an error of exactly the limit in the file is not lost to a last bit
    return round(abs(error), 6) <= LIMITS_PCT[temp]


def passes(die, temp):
    return die["code"] is not None and die["done"] and within(die["error_pct"][temp], temp)


def extremes(dies, temp):
    """Most negative and most positive error at one temperature, each with its die."""
    low = min(dies, key=lambda die: (die["error_pct"][temp], die["index"]))
    high = max(dies, key=lambda die: (die["error_pct"][temp], -die["index"]))
    return low, high


def histogram(dies):
    counts = [0] * (64 // BIN)
    for die in dies:
        if die["code"] is not None:
            counts[die["code"] // BIN] += 1
    return counts


def compare_steps(run, dies, fine_run, fine_dies):
    """Largest relative amplitude difference between the run's step and the fine step."""
    if not fine_dies:
        raise YieldError("the fine-step run holds no die")
    if (fine_run["seed"], fine_run["params"]) != (run["seed"], run["params"]):
        raise YieldError("the fine-step run has another seed or parameter file")
    if fine_run["step_ns"] >= run["step_ns"]:
        raise YieldError(f"the fine step ({fine_run['step_ns']:g} ns) is not below the run's")
    worst = 0.0
    for fine in fine_dies:
        if fine["index"] >= len(dies):
            raise YieldError(f"fine-step die {fine['index']} is not in the run")
        die = dies[fine["index"]]
        if abs(die["rtap"] - fine["rtap"]) > 1e-6 or abs(die["gain"] - fine["gain"]) > 1e-6:
            raise YieldError(f"die {fine['index']} differs between the two runs")
        if die["code"] != fine["code"]:
            raise YieldError(f"die {fine['index']} trimmed to {die['code']} at the run's step and "
                             f"{fine['code']} at the fine step")
        for temp in TEMPS:
            ratio = die["amplitude_ua"][temp] / fine["amplitude_ua"][temp] - 1.0
            worst = max(worst, abs(ratio))
    if worst > STEP_TOLERANCE:
        raise YieldError(f"amplitude at the run's step is {worst * 100:.3f} % off the fine step, "
                         f"more than {STEP_TOLERANCE * 100:.1f} %")
    return worst


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def paragraph(text):
    return textwrap.fill(text, width=100)


def share(count, total):
    return f"{count} of {total} ({100.0 * count / total:.1f} %)"


def title(corner):
    return "Trim yield on the model" + (f" at the {corner} parameters" if corner else "")


def render(run, dies, fine_run, step_difference, command, corner=None):
    total = len(dies)
    lines = [
        ".. generated by tools/trim_yield.py from the results of make trim-yield, not edited by hand",
        "",
        title(corner),
        "=" * len(title(corner)),
        "",
        paragraph(
            f"The production trim was run on {total} dies of the real-number model "
            "(model/kardix_driver.sv). Each die was trimmed at 27 C by the controller "
            "(rtl/kardix_trim.sv) and the production tester (benches/kardix_tester.sv), with the "
            "stimulus, load, comparison and strobe timing of the trim procedure, and was then "
            "measured at its final code at 0, 27 and 85 C. The amplitude is half the peak-to-peak "
            "load current after one period of settling. A die passes when its amplitude lies within "
            f"{LIMITS_PCT[27]:g} % of {TARGET_UA:g} uA at 27 C and within {LIMITS_PCT[0]:g} % at "
            f"0 C and {LIMITS_PCT[85]:g} % at 85 C, with done high. Every figure on this page "
            "comes from the model."),
        "",
        "Dies",
        "----",
        "",
        paragraph(
            f"die_rtap is drawn uniformly between the resistor corners ({run['rtap_low']:.4f} and "
            f"{run['rtap_high']:.4f} of typical, the gmbw tap resistance at code 32 of the fast and "
            "slow corners taken back to 27 C with tc1). A uniform draw was chosen over a Gaussian "
            "with the corners at 3 sigma because it places as many dies near each corner as near "
            "the middle, where the trim works close to the ends of its range, so the yield is not "
            "flattered by a crowded centre."),
        "",
        paragraph(
            f"die_gain is Gaussian with a sigma of {run['gain_sigma'] * 100:.2f} %, from the "
            "untrimmed spread of the tt run (-6.3 to +6.0 % as mean +/- 3 sigma over 30 mismatch "
            "dies)."),
        "",
        "Run",
        "---",
        "",
    ]
    lines += table(["item", "value"], [
        ["command", f"``{command}``"],
        ["parameter file", run["params"]],
        ["dies", str(total)],
        ["seed", str(run["seed"])],
        ["model step", f"{run['step_ns']:g} ns"],
        ["step check", f"first {len(fine_run[1])} dies at {fine_run[0]['step_ns']:g} ns, largest "
                       f"amplitude difference {step_difference * 100:.4f} %"],
    ])
    lines += ["", "Yield", "-----", ""]
    rows = []
    for temp in TEMPS:
        low, high = extremes(dies, temp)
        rows.append([
            f"{temp} C",
            f"+/-{LIMITS_PCT[temp]:g} %",
            share(sum(passes(die, temp) for die in dies), total),
            f"{low['error_pct'][temp]:+.2f} % (die {low['index']})",
            f"{high['error_pct'][temp]:+.2f} % (die {high['index']})",
        ])
    failed = [die for die in dies if reasons(die)]
    rows.append(["all three", "", share(total - len(failed), total), "", ""])
    lines += table(["temperature", "limit", "dies passing", "lowest error", "highest error"], rows)

    lines += ["", "Codes", "-----", "", "Final codes in groups of eight:", ""]
    counts = histogram(dies)
    lines += table(["codes", "dies"], [[f"{start} to {start + BIN - 1}", str(count)]
                                       for start, count in zip(range(0, 64, BIN), counts)])
    ends = sum(1 for die in dies if die["code"] in (0, 63))
    unknown = sum(1 for die in dies if die["code"] is None)
    lines += ["", f"{ends} dies ended at code 0 or 63, and {unknown} with an unknown code."]

    lines += ["", "Failures", "--------", ""]
    if not failed:
        lines.append("No die failed.")
    else:
        lines += table(["die", "die_rtap", "die_gain", "code", "reason"], [
            [str(die["index"]), f"{die['rtap']:.4f}", f"{die['gain']:.4f}",
             "x" if die["code"] is None else str(die["code"]), ", ".join(reasons(die))]
            for die in failed
        ])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("--fine", required=True, help="the same seed at a fine step")
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--corner", help="the corner whose parameters the model ran on, for the title")
    args = parser.parse_args(argv)
    try:
        with open(args.results) as handle:
            run, dies = read_run(handle.read())
        with open(args.fine) as handle:
            fine_run = read_run(handle.read())
        difference = compare_steps(run, dies, *fine_run)
        text = render(run, dies, fine_run, difference, args.command, args.corner)
    except (OSError, YieldError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    failed = sum(1 for die in dies if reasons(die))
    print(f"trim yield: {len(dies) - failed} of {len(dies)} dies pass, page written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
