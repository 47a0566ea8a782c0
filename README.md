# KARDIX

KARDIX is a trimmed wideband current driver macro for the active-electrode front end of an
electrical impedance tomography chip. It drives a 500 uA peak sine into a 500 ohm tissue load
behind a blocking capacitor, from 10 kHz to 1 MHz, and runs from 3.0 to 3.6 V over 0 to 85 C on
SKY130 with the 5 V devices (g5v0d10v5).

The driver is a second-generation current conveyor after Rao and Odame, "Current Conveyor Based
Wide-band Current Driver for Electrical Impedance Tomography" (sections II and III). A two-stage
op-amp with a differential-difference input stage and indirect compensation forces the input
voltage across a trimmed R_X through a class-AB diamond buffer. Gain-boosted cascode mirrors copy
the buffer's two supply currents to the output, and a slow common-mode loop holds the AC-coupled
output at vcm through M_FB. A 6-bit successive-approximation controller sets R_X in production.

```
 inp (vcm + 80 mV pk) ---+              vdd
 vcm ---------------+    |               |
                    v    v        [kx_mirror_p + 2 kx_boost] ---------+
 sense ---------> [kx_opamp] --v2--> [kx_abbuf] --dp                  |
 bottom --------> (DDA input)          |  x     --dn                  +--> out
                                       v        |                     |     |
          vrx --- bottom tap --[kx_rx: 120 ohm + 80 ohm, 64 taps]     |   C_block 100 nF
                                       | 8 x 8 one-hot sense tree     |     |
          trim[5:0] (1.8 V) -> [kx_lshift x6] -> 2 x kx_dec3          |   R_L 500 ohm to vss
                                       [kx_mirror_n + M_FB + 2 kx_boost] -+
          vcm -> [kx_cmota] -> M_FB gate and node a      ibias (10 uA) -> [kx_bias] -> every block
```

## Results

Every figure below comes from the CI run of `make check` on a fresh clone of commit b489a35
(`signoff run signoff/kardix.toml`, 2026-12-24), which ended in SIGNOFF OPEN with one project
row missed and listed in `signoff/pending`. Every leaf but kx_rx is simulated from its extracted
layout (capacitance only). kx_rx is drawn and passes its own configuration but is simulated in
the driver from its schematic (see `signoff/pending`). The wire loads between blocks are
estimated, and the deep n-well junctions of kx_abbuf, M14's p-well at x among them, are in
kardix_core. The table marks this "extracted leaves". The corners are tt (3.3 V, 27 C), slow
(ss, 3.0 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 85 C, resistors and
capacitors low). The worst value over the corners is given, with its corner.

The THD, compliance and load current rows drive inp with 80 mV peak at code 32. That gives
443.8 uA at slow, 498.0 uA at tt and 565.0 uA at fast into 500 ohm, and 0.53 V peak into
1.2 kohm at slow, so none of them was run at exactly 500 uA peak or 0.6 V peak.

| row | limit | worst | corner | tt | slow | fast | source |
|---|---|---|---|---|---|---|---|
| trimmed amplitude error at 27 C, vdd 3.0 to 3.6 V (%) | +/-3 | +0.52 | fast, 3.6 V | +0.33 to +0.39 | +0.37 to +0.40 | +0.44 to +0.52 | extracted leaves |
| trimmed amplitude error at 0 C and 85 C (%) | +/-5 | -2.77 | slow, 85 C, 3.0 V | -2.73 to +1.59 | -2.77 to +1.62 | -2.56 to +1.70 | extracted leaves |
| THD at 1 MHz, 80 mV peak at code 32, 500 ohm (%) | at most 1 | 0.148 | slow | 0.106 | 0.148 | 0.120 | extracted leaves |
| output impedance at 1 MHz, worst of quiescence and both peaks (kohm) | at least 50 | 142 | fast | 238 | 299 | 142 | extracted leaves |
| transconductance -3 dB bandwidth, codes 0, 32, 63 (MHz) | at least 5 | 15.2 | fast | 15.8 | 15.3 | 15.2 | extracted leaves |
| main loop phase margin, codes 0, 32, 63, both peaks (deg) | at least 55 | 65.5 | slow | 66.9 | 65.5 | 67.1 | extracted leaves |
| common-mode loop phase margin, 500 ohm and 1.2 kohm (deg) | at least 45 | 50.9 | slow | 58.0 | 50.9 | 69.9 | extracted leaves |
| PMOS booster loops, least phase margin (deg) | at least 45 | 60.9 | fast | 61.4 | 63.2 | 60.9 | extracted leaves |
| NMOS booster loops, least phase margin (deg) | at least 45 | 63.0 | fast | 63.8 | 65.2 | 63.0 | extracted leaves |
| compliance THD, 80 mV peak at code 32 into 1.2 kohm (0.53 V peak), worst of 10 kHz, 100 kHz, 1 MHz (%) | at most 1 | 0.158 | slow | | 0.158 | | extracted leaves |
| supply current at full drive, 1 MHz (mA) | at most 4 | 1.69 | tt | 1.69 | | | extracted leaves |
| sine from power-up, code 32, 100 kHz (uA) | 485 to 515 at tt | 498.0 | tt | 498.0 | | | extracted leaves |
| the same at every corner (uA) | 375 to 625 | 565.0 | fast | 498.0 | 443.8 | 565.0 | extracted leaves |
| untrimmed spread, 30 mismatch dies, mean +/- 3 sigma (%) | +/-25 | +3.87 | tt | -3.62 to +3.87 | | | extracted leaves |
| start-up to within 30 mV of vcm (ms) | at most 10 | 5.52 | fast | 3.83 | 4.94 | 5.52 | extracted leaves |
| start-up at tt, 3.0 V, 0 C (ms) | at most 10 | 4.85 | tt, 0 C, 3.0 V | 4.85 | | | extracted leaves |
| restart from out and node a at 0.1 V, 3.0 V, 0 C and 85 C (ms) | at most 10 | 6.73 | tt, 85 C | 4.81 / 6.73 | 4.92 / 6.60 | | extracted leaves |
| sine after that restart, code 32, 100 kHz, 0 C and 85 C (uA) | 375 to 625 | 425.0 | slow, 85 C | 503.8 / 482.6 | 443.8 / 425.0 | | extracted leaves |
| start-up over 30 mismatch dies at each corner, slowest die (ms) | at most 10 | 9.63 | tt | 9.63 | 6.86 | 8.92 | extracted leaves |
| out against vcm at the operating point, 30 dies (mV) | +/-50 | -11.4 | tt | -11.4 to +8.4 | | | extracted leaves |
| THD at 1 MHz, 80 mV peak at code 32, 30 dies (%) | at most 1 | 1.054 | tt, sample 23 | 0.101 to 1.054 | | | extracted leaves, missed and pending |
| bias current at the mirror pins against its twin (%) | at most 1 | 0.052 | fast | 0.045 | 0.052 | 0.052 | extracted kx_bias |
| SAR code against the best of 64 (codes) | at most 1 | 1 | fast | 0 | 0 | 1 | extracted leaves |
| model against transistors, amplitude at 1 MHz (%) | +/-2 | -0.28 | fast | -0.09 | -0.05 | -0.28 | model against extracted leaves |
| sar_tb failures / reset unknowns (count) | 0 | 0 / 0 | | 0 / 0 | | | model and RTL in Icarus |
| flow violations (count) | 0 | 0 | | 0 | | | OpenROAD flow |
| flow setup / hold slack, worst of slow and fast (ns) | at least 0 | 77.2 / 0.119 | | | | | OpenROAD flow |
| THD at 10 MHz, stretch (%) | at most 1 | 3.39 | slow | 3.02 | 3.39 | 1.86 | extracted leaves, missed |
| output impedance at 10 MHz, stretch (kohm) | at least 20 | 15.2 | fast | 25.9 | 33.4 | 15.2 | extracted leaves, missed at fast |

The trim bench trims as production does: it runs the controller's six steps in AC at 27 C and
3.3 V and then measures with that code at the row's supply and temperature. The output impedance
is taken at quiescence and at both peaks of full drive with a DC servo holding out at vcm; the
peaks are the worst case (142 kohm at fast, positive peak). The restart rows start the driver
with out and node a held at 0.1 V and C_block empty and every other node at the operating point
that this implies. The start-up at tt, 3.0 V, 0 C, the restart rows, the mismatch rows and the
bias pins are the project's own rows beside the locked ones. The drawn cells pass
their own configurations (DRC clean, LVS matched, one row each):

| cell | area (um2) | row | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| kx_bias | 6820 | mirror reference current against 10 uA, worse of the two (%) | 2.43 | 2.06 | 2.83 | -22 to +43 |
| kx_opamp | 19384 | DDA gain error, 3 sigma of 30 dies (%) | -0.54 / +0.51 | -0.55 / +0.57 | -0.52 / +0.47 | +/-1 |
| kx_abbuf | 3626 | quiescent current of the weaker side (uA) | 151.1 | 139.6 | 165.7 | at least 125 |
| kx_rx | 56836 | trim range about code 32, smaller of the two sides (%) | 24.51 | 24.51 | 24.50 | at least 16.3 |
| kx_lshift | 430 | output level error from the rails (mV) | 0.00001 | 0.00001 | 0.001 | at most 100 |
| kx_dec3 | 2094 | one-hot output level error from the rails (mV) | 0.00001 | 0.00001 | 0.0005 | at most 60 |
| kx_mirror_p | 6233 | copy error at 650 uA (uA) | 0.36 | 0.05 | 1.30 | +/-6 |
| kx_mirror_n | 5108 | copy error at 650 uA (uA) | -0.59 | -0.60 | -0.66 | +/-6 |
| kx_boost | 5886 | DC gain into the cascode gate (dB) | 50.0 | 50.0 | 48.5 | at least 33 |
| kx_cmota | 62430 | proportional transconductance at 100 Hz (uS) | 79.7 | 85.4 | 71.5 | 63 to 188 |

The cell figures are from `signoff run signoff/CELL.toml` in the same CI run (extracted layouts,
each ending in SIGNOFF PASS). The whole of `make crossings` has not been run on the driver with
every leaf drawn, and doc/crossings.rst gives the crossings of the core with four cells drawn.
The start-up and restart benches alone were run at the six crossings, every leaf but kx_rx
extracted (`signoff sim crossings/kardix_crossings.toml startup restart` on commit 10ba22b, see
doc/design_notes.rst): 4.84 to 7.12 ms and 4.81 to 7.09 ms, with 424 to 591 uA of sine after
the restart.

![load current at tt](doc/img/sine_tt.png)

The plot is the load current of the sine bench at tt, 10 ms after the supplies ramp up, with
every leaf but kx_rx extracted. `make datasheet` (and `make sine`) writes it with
`tools/plot_sine.py`; this one is from `make datasheet` on commit b489a35.

Layouts of the ten leaves (`tools/plot_layout.py` from the GDS that `make layout` writes):

![kx_bias](doc/img/kx_bias_layout.png) ![kx_opamp](doc/img/kx_opamp_layout.png)
![kx_abbuf](doc/img/kx_abbuf_layout.png) ![kx_rx](doc/img/kx_rx_layout.png)
![kx_lshift](doc/img/kx_lshift_layout.png) ![kx_dec3](doc/img/kx_dec3_layout.png)
![kx_mirror_p](doc/img/kx_mirror_p_layout.png) ![kx_mirror_n](doc/img/kx_mirror_n_layout.png)
![kx_boost](doc/img/kx_boost_layout.png) ![kx_cmota](doc/img/kx_cmota_layout.png)

Four planted faults are caught in the same run: a lower block of R_X drawn too long
(sine_typical, 457.6 uA at tt), the string of R_X wired to a stray net (startup, 1000 ms, the bench's mark
for a dead X path, at every corner), the output cascode booster of the NMOS mirror with its inputs swapped (zout_1mhz,
0 kohm) and the controller keeping a bit on the inverted sense of above (sar_bench_failures,
11). The layout fault of kx_boost is caught by LVS in its own configuration. The datasheet
(`doc/datasheet.rst`) gives the same figures with the characterisation of noise,
supply rejection and supply current, and the main curves.

## Use

The first command runs the main job: it builds the netlists and runs the whole driver from
power-up at the typical corner, printing the load current amplitude and writing
`doc/img/sine_tt.png`. The second is the project's test command, which CI runs.

    make sine
    make check

`make datasheet` runs the datasheet's own benches and draws its curves, `make model-thd` runs the
model bench at the three corners and the model's THD sweep (`doc/model_thd.rst`), `make
trim-yield` trims 1000 model dies at each corner's parameters (`doc/trim_yield.rst`), `make sar-tb` runs the trim logic's
testbench and `make flow` takes kardix_trim through the OpenROAD flow.

`make check` builds everything from source (netlists from the schematics, the ten leaves
from their Magic scripts, the trim logic, the kit's deep n-well junctions without their series
resistance from the kit's model file), runs the unit tests and then `signoff run` on every
configuration in `signoff/`. `make crossings` runs each block's shortest bench at the crossings
of the operating ranges outside CI and writes `doc/crossings.rst`. The Python modules that the tools
and plots import are listed in `requirements.txt` and installed by `make` itself, and the layout
pictures need the klayout module (`$PYTHON_EXE
tools/plot_layout.py build/layout/CELL.gds doc/img/CELL_layout.png`).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus bridge for d_cosim, xschem, Magic,
netgen and KLayout for the drawn cells, Icarus Verilog, Yosys with read_slang and the
OpenROAD flow scripts under `$FLOW_HOME` (sky130hd) for kardix_trim, Python 3 with pip (numpy, matplotlib and pytest come from `requirements.txt`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the
locked limits and checks DRC, LVS and extraction of the drawn cells (`signoff help`). Only a run
that ends in SIGNOFF PASS is signed off. Rows and parts not met yet are listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | leaf cells as hand-drawn xschem schematics with their symbols |
| `spice/` | `kardix_core.spice`, the level above the leaves, with the estimated wire loads between blocks |
| `layout/` | one Magic Tcl script per leaf (kx_tg and kx_and2 are drawn inside kx_rx's), run by `make layout` into `build/layout/` |
| `rtl/` | `kardix_trim.sv`, the SAR trim controller |
| `model/` | `kardix_driver.sv`, the real-number model, and its testbench for the model bench |
| `flow/` | the OpenROAD flow configuration, constraints and per-corner report of kardix_trim |
| `benches/` | ngspice decks, one per figure of the specification, the model's block benches, the datasheet benches, the drawn cells' own benches, and the SAR tester and testbenches in SystemVerilog |
| `tools/` | the project's own measurements (loop gain, trim code, model fit, flow reports, trim yield), the plots, the crossings table and the generator of the kit's deep n-well junctions without their series resistance |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` outside CI |
| `tests/` | unit tests; `tests/cases/` holds the known-answer decks and `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, trim procedure, model THD sweep, trim yield, crossings, plots |
