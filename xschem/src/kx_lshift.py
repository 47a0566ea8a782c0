from schematic import Schematic

cell = Schematic("kx_lshift", "vddd vdd vss a y yb")

cell.section("input inverter on vddd")
cell.pfet("MPI", "ab", "a", "vddd", "vddd", w=4, l=0.5, note="pulls ab up with 0.5 V vov at 1.62 V ss")
cell.nfet("MNI", "ab", "a", "vss", "vss", w=2, l=0.5, note="pulls ab down, half of MPI for equal drive")

cell.section("cross-coupled stage")
cell.nfet("MN1", "nb", "a", "vss", "vss", w=4, l=0.5, note="must overpower MP1 with only 1.62 V gate drive")
cell.nfet("MN2", "na", "ab", "vss", "vss", w=4, l=0.5, note="must overpower MP2 with only 1.62 V gate drive")
cell.pfet("MP1", "nb", "na", "vdd", "vdd", w=0.5, l=2, note="weak latch device, long l")
cell.pfet("MP2", "na", "nb", "vdd", "vdd", w=0.5, l=2, note="weak latch device, long l")

cell.section("output inverters on vdd")
cell.pfet("MPY", "y", "nb", "vdd", "vdd", w=2, l=0.5, note="y = a, drives a decoder input")
cell.nfet("MNY", "y", "nb", "vss", "vss", w=1, l=0.5, note="y pull-down, half of MPY for equal drive")
cell.pfet("MPYB", "yb", "na", "vdd", "vdd", w=2, l=0.5, note="yb = not a")
cell.nfet("MNYB", "yb", "na", "vss", "vss", w=1, l=0.5, note="yb pull-down, half of MPYB for equal drive")
