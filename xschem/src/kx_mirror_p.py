from schematic import Schematic

cell = Schematic("kx_mirror_p", "vdd vss dp out gp:in gc:in bp vrefp:out ibp_ref ibp_pre")

cell.section("mirror")
cell.pfet("MP1", "dp", "gp", "vdd", "vdd", w=100, l=0.5, nf=10, note="input, 650 uA at 0.3 V vsd, triode allowed")
cell.pfet("MP2", "bp", "gp", "vdd", "vdd", w=100, l=0.5, nf=10, note="output, matches MP1, triode allowed")
cell.pfet("MP3", "out", "gc", "bp", "vdd", w=80, l=0.5, nf=8, note="cascode, out up to 2.4 V at 650 uA")

cell.section("pre-bias")
cell.pfet("MP4", "bp", "ibp_pre", "vdd", "vdd", w=96, l=1, nf=12,
          note="100 uA pre-bias, 12 fingers of MP5 allow for its 0.3 V vsd")
cell.pfet("MP5", "ibp_pre", "ibp_pre", "vdd", "vdd", w=8, l=1, note="10 uA diode, one finger of MP4")

cell.section("reference and compensation")
cell.res("R1", "vdd", "ibp_ref", w=1.41, l=129, note="30 kohm, vrefp 0.3 V below vdd")
cell.res("R2", "ibp_ref", "vrefp", w=1.41, l=43, note="10 kohm filter, no dc current")
cell.cap("C1", "vdd", "vrefp", w=16, l=16, note="0.5 pF filter to vdd")
cell.cap("C2", "cz", "dp", w=14, l=14, note="miller capacitor of the input loop")
cell.res("R3", "gp", "cz", w=1.41, l=17, note="4 kohm zero resistor, cancels the rhp zero down to 10 uA")
cell.cap("C3", "vdd", "gc", w=6, l=6, note="sets the output loop crossover below the booster fold pole")
