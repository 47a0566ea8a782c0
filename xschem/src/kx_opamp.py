from schematic import Schematic

cell = Schematic("kx_opamp", "vdd vss inp vcm sense bottom v2 ibn ibp")

cell.section("bias")
cell.nfet("M1", "ibn", "ibn", "vss", "vss", w=5, l=1, note="bias diode, 10 uA reference")
cell.pfet("M2", "ibp", "ibp", "vdd", "vdd", w=10, l=1, note="terminates ibp")
cell.nfet("M16", "vbc", "ibn", "vss", "vss", w=5, l=1, note="copy of M1 feeds the cascode bias")
cell.pfet("M17", "vbc", "vbc", "vdd", "vdd", w=1, l=4, note="weak diode, vbc near 0.65 V leaves M9 and M11 their vsd")
cell.nfet("M3", "tail_a", "ibn", "vss", "vss", w=20, l=1, nf=4, note="4x mirror, tail of inp/vcm pair")
cell.nfet("M4", "tail_b", "ibn", "vss", "vss", w=20, l=1, nf=4, note="4x mirror, tail of sense/bottom pair")

cell.section("differential-difference input")
cell.nfet("M5", "n1", "inp", "tail_a", "vss", w=56, l=4, nf=2, note="input, area set by offset")
cell.nfet("M6", "nd", "vcm", "tail_a", "vss", w=56, l=4, nf=2, note="input, matches M5")
cell.nfet("M7", "nd", "sense", "tail_b", "vss", w=56, l=4, nf=2, note="input, matches M5")
cell.nfet("M8", "n1", "bottom", "tail_b", "vss", w=56, l=4, nf=2, note="input, matches M5")

cell.section("cascoded load")
cell.pfet("M9", "dc", "nd", "s9", "vdd", w=30, l=3, nf=2, note="load, l=3 and R1 trade offset against the mirror pole")
cell.pfet("M10", "nd", "vbc", "dc", "vdd", w=8, l=1, nf=2, note="cascode, matches Mcg")
cell.pfet("M11", "nc", "nd", "s11", "vdd", w=30, l=3, nf=2, note="load, matches M9")
cell.pfet("Mcg", "n1", "vbc", "nc", "vdd", w=8, l=1, nf=2, note="common gate, low gm puts the zero near 40 MHz")
cell.res("R1", "vdd", "s9", w=1.41, l=33.5, note="8 kohm, 0.3 V drop halves the load share of offset")
cell.res("R2", "vdd", "s11", w=1.41, l=33.5, note="degenerates M11, matches R1")

cell.section("second stage")
cell.pfet("M12", "v2", "n1", "vdd", "vdd", w=13, l=1, nf=2, note="second stage, short for speed, w sets n1 equal to nd")
cell.nfet("M13", "v2", "ibn", "vss", "vss", w=90, l=1, nf=18, note="18x mirror, second stage load")
cell.cap("C1", "v2", "nc", w=19, l=19, note="c_c, bottom plate on the low-impedance node")
