from schematic import Schematic

ports = ["vdd", "vss", "x", "vrx", "sense", "bottom"] + [f"sel_hi{k}" for k in range(8)] + [f"sel_lo{k}" for k in range(8)]
cell = Schematic("kx_rx", " ".join(ports))


def tap(index):
    return "x" if index == 63 else f"tap{index}"


def switch(name, a, b, en, enb, note=""):
    cell.instance("kx_tg.sym", name, {"a": a, "b": b, "en": en, "enb": enb, "body": "vrx"}, note)


cell.section("lower block, 120 ohm")
for unit in range(8):
    cell.res(f"RLO{unit}", "tap0", "vrx", w=5.73, l=15.665, note="one of 8 parallel units, 960 ohm")

cell.section("upper block, 80 ohm with the divider across it")
for unit in range(6):
    cell.res(f"RUP{unit}", "x", "tap0", w=5.73, l=7.447, note="one of 6 parallel units, 490 ohm")

# only the first unit carries a note, the other 188 are identical
cell.section("tap divider, three units per segment")
for index in range(1, 64):
    for unit in range(3):
        note = "shortest drawn unit, 128 ohm, three per segment" if index == 1 and unit == 0 else ""
        cell.res(f"RD{index}_{unit}", tap(index), tap(index - 1), w=5.73, l=1, note=note)

cell.section("select inverters")
for level in ["hi", "lo"]:
    for k in range(8):
        cell.pfet(f"MPS{level}{k}", f"sel_{level}b{k}", f"sel_{level}{k}", "vdd", "vdd", w=2, l=0.5,
                  note="drives 8 pmos switch gates")
        cell.nfet(f"MNS{level}{k}", f"sel_{level}b{k}", f"sel_{level}{k}", "vss", "vss", w=1, l=0.5,
                  note="inverter pull-down, half of the pmos for equal drive")

for group in range(8):
    cell.section(f"group {group}")
    for k in range(8):
        index = 8 * group + k
        switch(f"xlo{index}", tap(index), f"mid{group}", f"sel_lo{k}", f"sel_lob{k}", "first level" if k == 0 else "")

cell.section("group select")
for group in range(8):
    switch(f"xhi{group}", f"mid{group}", "sense", f"sel_hi{group}", f"sel_hib{group}", "second level" if group == 0 else "")

cell.section("kelvin path, always on")
switch("xkb0", "vrx", "kelvin", "vdd", "vss", "kelvin path, two switches like the sense path")
switch("xkb1", "kelvin", "bottom", "vdd", "vss", "second kelvin switch")
