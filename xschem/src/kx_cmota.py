from schematic import Schematic

cell = Schematic("kx_cmota", "vdd vss out vcm fbg a ibn ibp")

cell.section("bias")
cell.nfet("MB1", "ibn", "ibn", "nbs", "vss", w=20, l=1, note="stacked diode, ibn top sets the clamp gate")
cell.nfet("MB2", "nbs", "nbs", "vss", "vss", w=10, l=2, nf=5, note="10 uA reference for the tails, vov 0.2 V")
cell.pfet("MBP", "ibp", "ibp", "vdd", "vdd", w=10, l=2, note="terminates ibp, reference for the stage load")

cell.section("low-pass, out to vf")
chain = ["out"] + [f"fr{unit}" for unit in range(1, 40)] + ["vf"]
for unit in range(40):
    cell.res(f"RF{unit}", chain[unit], chain[unit + 1], w=0.35, l=436,
             note="400 kohm, 16 megohm in all with cf puts the pole near 500 Hz with no offset")
for unit in range(4):
    cell.cap(f"CF{unit}", "vf", "vss", w=50, l=50, note="5 pF, 20 pF in all sets the vf pole")

cell.section("proportional path into node a")
cell.nfet("MP1", "pp", "vf", "tp", "vss", w=5, l=2, note="125 uS at 25 uA, vov 0.4 V, linear over 0.4 V")
cell.nfet("MP2", "pm", "vcm", "tp", "vss", w=5, l=2, note="matches mp1")
cell.nfet("MPT", "tp", "nbs", "vss", "vss", w=50, l=2, nf=25, note="50 uA tail, five times mb2")
cell.pfet("MPP", "pp", "pp", "vdd", "vdd", w=30, l=2, nf=10, note="load diode, 25 uA")
cell.pfet("MPM", "pm", "pm", "vdd", "vdd", w=30, l=2, nf=10, note="load diode, 25 uA")
cell.pfet("MPO1", "pn", "pp", "vdd", "vdd", w=24, l=2, nf=8, note="copies 0.8 i+ to the sink, sets 100 uS")
cell.pfet("MPO2", "a", "pm", "vdd", "vdd", w=24, l=2, nf=8, note="sources 0.8 i- into a")
cell.nfet("MPN1", "pn", "pn", "vss", "vss", w=20, l=1, note="diode for the sink at a")
cell.nfet("MPN2", "a", "pn", "vss", "vss", w=20, l=1, note="sinks i+ from a, vov 0.15 V for a at 0.3 V")

cell.section("integrator")
cell.nfet("MI1", "ip", "vcm", "ta", "vss", w=4, l=2, note="inputs swapped for the inverting stage")
cell.nfet("MI2", "im", "vf", "tb", "vss", w=4, l=2, note="matches mi1")
cell.nfet("MIT1", "ta", "nbs", "vss", "vss", w=2, l=2, note="2 uA per side")
cell.nfet("MIT2", "tb", "nbs", "vss", "vss", w=2, l=2, note="2 uA per side")
degeneration = ["ta", "ti1", "ti2", "tb"]
for unit in range(3):
    cell.res(f"RI{unit}", degeneration[unit], degeneration[unit + 1], w=0.35, l=109,
             note="300 kohm in all, linear over 0.6 V so the integrator never slews hard")
cell.pfet("MIP", "ip", "ip", "vdd", "vdd", w=52, l=1, nf=2, note="load diode, divides by 2080 into the outputs")
cell.pfet("MIM", "im", "im", "vdd", "vdd", w=52, l=1, nf=2, note="load diode")
cell.pfet("MIO1", "ci1", "ip", "vdd", "vdd", w=0.5, l=20, note="sources i(vcm side)/2080 into ni")
cell.pfet("MIO2", "ci2", "im", "vdd", "vdd", w=0.5, l=20, note="copies i(out side)/2080 to the sink")
cell.pfet("MIC1", "ni", "ibp", "ci1", "vdd", w=0.5, l=20, note="cascode, both copies see the same vsd whatever ni does")
cell.pfet("MIC2", "in", "ibp", "ci2", "vdd", w=0.5, l=20, note="matches mic1")
cell.nfet("MIN3", "in", "nbs", "cn1", "vss", w=1, l=20, note="cascode of the diode, gate on the tail bias")
cell.nfet("MIN1", "cn1", "in", "vss", "vss", w=1, l=20, note="wide-swing diode for the sink side, vds near 0.4 V")
cell.nfet("MIN4", "ni", "nbs", "cn2", "vss", w=1, l=20, note="cascode, matches min3")
cell.nfet("MIN2", "cn2", "in", "vss", "vss", w=1, l=20, note="sinks i(out side)/2080 from ni")
cell.nfet("MS1", "fbg", "ni", "sl", "vss", w=2, l=2, note="common source, 2 uA, keeps ni near 1.1 V")
cell.nfet("MS2", "sl", "nbs", "vss", "vss", w=4, l=2, nf=2, note="limits the stage to 4 uA so the clamp can hold fbg")
cell.pfet("MS3", "fbg", "ibp", "vdd", "vdd", w=2, l=2, note="2 uA load, fbg reaches vdd - 0.2 V")
for unit in range(5):
    cell.cap(f"CI{unit}", "fbg", "ni", w=47, l=47, note="4.4 pF, 22 pF in all keeps 50 deg in the slow corner")

cell.section("fbg clamp from a replica of m_fb")
cell.pfet("MRS", "gcl", "ibp", "vdd", "vdd", w=6, l=2, note="6 uA, static clamp near 35 uA keeps mcl off with margin")
cell.nfet("MRF", "gcl", "gcl", "rr", "vss", w=100, l=4, nf=10, note="matches the current density of mcl while it clamps")
cell.nfet("MRC", "rr", "cb", "rd", "vss", w=40, l=1, nf=4, note="cascode, holds mrm drain at the node a level")
cell.nfet("MRM", "rd", "rr", "rs", "vss", w=0.83, l=1, note="m_fb / 6 in triode like m_fb, 6 uA clamps m_fb near 35 uA")
cell.pfet("MCB", "cb", "ibp", "vdd", "vdd", w=2, l=2, note="2 uA for the cascode bias")
cell.nfet("MCD", "cb", "cb", "a", "vss", w=5, l=1, note="same density as mrc at 16 uA, its 2 uA into a is taken up by m_fb")
replica = ["rs", "rs1", "rs2", "rs3", "rs4", "rs5", "vss"]
for unit in range(6):
    cell.res(f"RR{unit}", replica[unit], replica[unit + 1], w=2.85, l=2.85,
             note="six in series, six times the m_fb degeneration")
cell.nfet("MCL", "kd", "gcl", "fbg", "vss", w=10, l=4, note="holds fbg at the replica level, wide so it wins against ms1 with little vgs")

cell.section("anti-windup")
cell.pfet("MKP", "kd", "kd", "vdd", "vdd", w=10, l=1, note="takes the clamp current")
cell.pfet("MKO", "kn", "kd", "vdd", "vdd", w=1, l=1, note="clamp current / 10")
cell.nfet("MKN", "kn", "kn", "vss", "vss", w=1, l=4, note="diode for the ni sink")
cell.nfet("MKS", "ni", "kn", "vss", "vss", w=1, l=4, note="pulls ni down while the clamp holds fbg, so ni cannot wind up")
cell.pfet("MCN", "vss", "nbs", "ni", "vdd", w=1, l=4, note="holds ni below about 2 V so the integrator cannot wind up")

cell.section("clamp raise during start-up")
for unit in range(5):
    cell.nfet(f"MXT{unit}", "xt", "nbs", "vss", "vss", w=2, l=2,
              note="2 uA per unit, 10 uA lifts the clamp to about the final m_fb")
cell.nfet("MX1", "vdd", "vf", "xt", "vss", w=4, l=1, note="twice mx2, the raise lets go as vf reaches vcm")
cell.nfet("MX2", "xd", "vcm", "xt", "vss", w=2, l=1, note="takes the tail while vf is low")
cell.pfet("MXD", "xd", "xd", "vdd", "vdd", w=4, l=2, note="turns the raise current around")
cell.pfet("MXO", "gcl", "xd", "vdd", "vdd", w=4, l=2, note="adds it to the replica current")
