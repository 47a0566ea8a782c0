from schematic import Schematic

SOURCES = ["op", "buf", "bpi", "bpo", "bni", "bno", "mnr", "cm"]
SINKS = ["op", "buf", "bpi", "bpo", "bni", "bno", "mpr", "mpb", "cm"]

ports = ["vdd", "vss", "ibias"] + [f"ibn_{name}" for name in SOURCES] + [f"ibp_{name}" for name in SINKS]
cell = Schematic("kx_bias", " ".join(ports))

cell.section("reference")
cell.nfet("MNCR", "ibias", "vcn", "nr", "vss", w=10, l=1, note="input cascode, same as output cascodes")
cell.nfet("MNR", "nr", "ibias", "vss", "vss", w=10, l=2, note="10 uA at 0.2 V vov, long l for copy accuracy")

cell.section("cascode bias")
cell.nfet("MNH", "vbp0", "ibias", "vss", "vss", w=10, l=2, note="start path, no cascode so vcn cannot latch at 0")
cell.pfet("MPH", "vbp0", "vbp0", "vdd", "vdd", w=30, l=2, note="start path diode")
cell.pfet("MPV", "vcn", "vbp0", "vdd", "vdd", w=30, l=2, note="feeds vcn diode")
cell.nfet("MNV", "vcn", "vcn", "vss", "vss", w=2.5, l=4, note="w/l one eighth of MNR, sets vcn near vth + 2.8 vov")
cell.nfet("MNP", "np", "ibias", "vss", "vss", w=10, l=2, note="copy for the pmos reference")
cell.nfet("MNCP", "vbp", "vcn", "np", "vss", w=10, l=1, note="cascode, matches output sinks")
cell.pfet("MPCR", "vbp", "vcp", "pr", "vdd", w=30, l=1, note="pmos input cascode")
cell.pfet("MPR", "pr", "vbp", "vdd", "vdd", w=30, l=2, note="pmos reference, 10 uA at 0.2 V vov")
cell.nfet("MNC", "nc", "ibias", "vss", "vss", w=10, l=2, note="feeds vcp diode")
cell.nfet("MNCC", "vcp", "vcn", "nc", "vss", w=10, l=1, note="cascode of vcp feed")
cell.pfet("MPC", "vcp", "vcp", "vdd", "vdd", w=7.5, l=4, note="w/l one eighth of MPR, sets vcp near vdd - vth - 2.8 vov")

cell.section("ibn sources")
for name in SOURCES:
    cell.pfet(f"MPO_{name}", f"po_{name}", "vbp", "vdd", "vdd", w=30, l=2, note="10 uA source, 0.25 V vsd")
    cell.pfet(f"MPCO_{name}", f"ibn_{name}", "vcp", f"po_{name}", "vdd", w=30, l=1, note="cascode, pin down to 0.7 V")

cell.section("ibp sinks")
for name in SINKS:
    cell.nfet(f"MNCO_{name}", f"ibp_{name}", "vcn", f"no_{name}", "vss", w=10, l=1, note="cascode, pin up to vdd - 0.3 V")
    cell.nfet(f"MNO_{name}", f"no_{name}", "ibias", "vss", "vss", w=10, l=2, note="10 uA sink, 0.25 V vds")
