from schematic import Schematic

cell = Schematic("kx_tg", "a b en:in enb:in body")

cell.nfet("MN", "a", "en", "b", "body", w=10, l=0.5, note="560 ohm with MP at 1.73 V, ss 3.0 V 0 C, p-well at vrx")
cell.pfet("MP", "b", "enb", "a", "body", w=10, l=0.5, note="pmos half of the switch, n-well at vrx")
