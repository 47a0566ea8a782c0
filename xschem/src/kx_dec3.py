from schematic import Schematic

ports = "vdd vss a0 a1 a2 ab0 ab1 ab2 " + " ".join(f"y{k}" for k in range(8))
cell = Schematic("kx_dec3", ports)

for k in range(8):
    inputs = [f"a{bit}" if (k >> bit) & 1 else f"ab{bit}" for bit in range(3)]
    cell.section(f"output {k}")
    cell.nfet(f"MN{k}A", f"nd{k}", inputs[2], f"s{k}a", "vss", w=3, l=0.5, note="nand3 pull-down, 3x for three in series")
    cell.nfet(f"MN{k}B", f"s{k}a", inputs[1], f"s{k}b", "vss", w=3, l=0.5, note="nand3 pull-down, 3x for three in series")
    cell.nfet(f"MN{k}C", f"s{k}b", inputs[0], "vss", "vss", w=3, l=0.5, note="nand3 pull-down, 3x for three in series")
    for suffix, net in zip("ABC", reversed(inputs)):
        cell.pfet(f"MP{k}{suffix}", f"nd{k}", net, "vdd", "vdd", w=1, l=0.5, note="nand3 pull-up")
    cell.pfet(f"MPY{k}", f"y{k}", f"nd{k}", "vdd", "vdd", w=4, l=0.5, note="drives 8 switch gates and an inverter")
    cell.nfet(f"MNY{k}", f"y{k}", f"nd{k}", "vss", "vss", w=2, l=0.5, note="output pull-down, half of MPY for equal drive")
