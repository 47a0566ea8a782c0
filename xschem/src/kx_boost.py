from schematic import Schematic

cell = Schematic("kx_boost", "vdd vss inp:in inn:in out:out ibn ibp")

cell.section("bias")
cell.nfet("MN0", "ibn", "ibn", "vss", "vss", w=4, l=1, note="10 uA bias diode")
cell.nfet("MN1", "tn", "ibn", "vss", "vss", w=16, l=1, nf=4, note="40 uA tail, four units")
cell.nfet("MN2", "vpc", "ibn", "vss", "vss", w=4, l=1, note="10 uA for the p cascode bias")
cell.pfet("MP0", "ibp", "ibp", "vdd", "vdd", w=8, l=1, note="10 uA bias diode")
cell.pfet("MP1", "tp", "ibp", "vdd", "vdd", w=32, l=1, nf=4, note="40 uA tail, four units")
cell.pfet("MP2", "ft1", "ibp", "vdd", "vdd", w=32, l=1, nf=4, note="40 uA fold source")
cell.pfet("MP3", "ft2", "ibp", "vdd", "vdd", w=32, l=1, nf=4, note="40 uA fold source")
cell.pfet("MP4", "vnc", "ibp", "vdd", "vdd", w=8, l=1, note="10 uA for the n cascode bias")
cell.pfet("MP5", "vpc", "vpc", "vdd", "vdd", w=3, l=2, note="weak diode, fold nodes near vdd - 0.35 V")
cell.nfet("MN3", "vnc", "vnc", "vss", "vss", w=2, l=2.4, note="weak diode, fold nodes near 0.3 V")

cell.section("complementary input pairs")
cell.nfet("MN4", "ft1", "inp", "tn", "vss", w=4, l=4, note="n pair for inputs near vdd, long so gm stays near 50 uS")
cell.nfet("MN5", "ft2", "inn", "tn", "vss", w=4, l=4, note="n pair for inputs near vdd, long so gm stays near 50 uS")
cell.pfet("MP6", "fb1", "inp", "tp", "tp", w=12, l=4, nf=2, note="p pair for inputs near vss, own well, gm near 50 uS")
cell.pfet("MP7", "fb2", "inn", "tp", "tp", w=12, l=4, nf=2, note="p pair for inputs near vss, own well, gm near 50 uS")

cell.section("folded cascode")
cell.pfet("MP8", "mid", "vpc", "ft1", "vdd", w=32, l=1, nf=4, note="fold cascode")
cell.pfet("MP9", "out", "vpc", "ft2", "vdd", w=32, l=1, nf=4, note="fold cascode")
cell.nfet("MN6", "mid", "vnc", "fb1", "vss", w=32, l=2, nf=4, note="mirror cascode")
cell.nfet("MN7", "out", "vnc", "fb2", "vss", w=32, l=2, nf=4, note="mirror cascode")
cell.nfet("MN8", "fb1", "mid", "vss", "vss", w=16, l=2, nf=2, note="low-voltage cascode mirror, 20 to 60 uA")
cell.nfet("MN9", "fb2", "mid", "vss", "vss", w=16, l=2, nf=2, note="low-voltage cascode mirror, 20 to 60 uA")
