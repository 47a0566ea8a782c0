from schematic import Schematic

cell = Schematic("kx_mirror_n", "vdd vss dn out gn:in gcn:in a vrefn:out fbg:in ibn_ref")

cell.section("mirror")
cell.nfet("MN1", "dn", "gn", "vss", "vss", w=40, l=0.5, nf=4, note="input, 650 uA at 0.3 V vds, triode allowed")
cell.nfet("MN2", "a", "gn", "vss", "vss", w=40, l=0.5, nf=4, note="output, matches MN1, triode allowed")
cell.nfet("MN3", "out", "gcn", "a", "vss", w=40, l=0.5, nf=4, note="cascode, out down to 0.6 V at 650 uA")

cell.section("common-mode feedback device")
cell.nfet("MFB", "a", "fbg", "sfb", "vss", w=5, l=1, note="triode at 0.3 V, gm within 2:1 from 60 to 140 uA")
cell.res("RFB", "sfb", "vss", w=2.85, l=2.85, note="about 470 ohm degeneration, drops 50 mV")

cell.section("reference and compensation")
cell.res("R1", "ibn_ref", "vss", w=1.41, l=129, note="30 kohm, vrefn 0.3 V above vss")
cell.res("R2", "ibn_ref", "vrefn", w=1.41, l=43, note="10 kohm filter, no dc current")
cell.cap("C1", "vrefn", "vss", w=16, l=16, note="0.5 pF filter to vss")
cell.cap("C2", "dn", "cz", w=14, l=14, note="miller capacitor of the input loop")
cell.res("R3", "cz", "gn", w=1.41, l=17, note="4 kohm zero resistor, cancels the rhp zero down to 10 uA")
cell.cap("C3", "gcn", "vss", w=6, l=6, note="sets the output loop crossover below the booster fold pole")
