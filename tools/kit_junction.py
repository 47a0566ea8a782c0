#!/usr/bin/env python3
"""Write the kit's deep n-well junctions as kx_pw2dn and kx_ps2dn, without their series resistance.

The kit gives both junctions rs = 900e-12 ohm for an area in um2, which ngspice divides by the
area: about 3 pohm for M14's 296.5 um2 p-well. Beside the rest of the driver that conductance
leaves the solution at the junction's node short of Kirchhoff's current law by hundreds of
microamperes. Both junctions are reverse-biased in every state of the driver, so they are
simulated with the kit's capacitance, leakage and breakdown and no series resistance.
"""

import argparse
import os
import re
import sys

JUNCTIONS = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "kx_pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn": "kx_ps2dn",
}


def junction_text(models, kit_name, own_name):
    match = re.search(rf"^\.subckt\s+{kit_name}\s.*?^\.ends\s+{kit_name}\s*$", models,
                      flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{kit_name} not found in the kit's diode models")
    text = match.group(0)
    text, count = re.subn(r"^\+\s*rs\s*=.*$", "+ rs = 0", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"expected one rs line in {kit_name}, found {count}")
    return text.replace(kit_name, own_name)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("models", help="the kit's models_diodes.spice")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.models) as handle:
            models = handle.read()
        texts = [junction_text(models, kit, own) for kit, own in JUNCTIONS.items()]
    except (OSError, ValueError) as error:
        print(f"kit_junction: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(f"* written by tools/kit_junction.py from {args.models}\n")
        handle.write("\n\n".join(texts) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
