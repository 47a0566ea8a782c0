from schematic import Schematic

cell = Schematic("kx_abbuf", "vdd vss v2 x dp dn ibn ibp")

cell.section("bias")
cell.nfet("M1", "ibn", "ibn", "vss", "vss", w=10, l=1, nf=2, note="bias diode, 10 uA reference")
cell.pfet("M2", "ibp", "ibp", "vdd", "vdd", w=20, l=1, nf=2, note="bias diode, 10 uA reference")
cell.nfet("M3", "gp", "ibn", "vss", "vss", w=25, l=1, nf=5, note="follower sink, 2.5x")
cell.pfet("M4", "gn", "ibp", "vdd", "vdd", w=50, l=1, nf=5, note="follower source, 2.5x, wide for 0.15 V headroom")

cell.section("diamond")
cell.nfet("M11", "vdd", "v2", "gp", "gp", w=16.5, l=0.5, note="replica of M14 at 0.11 of its width, sets the 150 uA idle")
cell.pfet("M12", "vss", "v2", "gn", "gn", w=33, l=0.5, nf=2, note="replica of M15 at 0.11 of its width")
cell.nfet("M14", "dp", "gn", "x", "x", w=150, l=0.5, nf=10, note="650 uA with gate below vdd - 0.15 V, deep n-well")
cell.pfet("M15", "dn", "gp", "x", "x", w=300, l=0.5, nf=20, note="650 uA with gate above 0.15 V, own n-well")
