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

Every figure below comes from the CI run of `make check` on a fresh clone of commit 9c12c75
(`signoff run signoff/kardix.toml`, 2026-12-23), which ended in SIGNOFF OPEN. The four drawn
cells of the core (kx_mirror_p, kx_mirror_n, kx_boost, kx_cmota) are simulated from their
extracted layouts (capacitance only), and the other leaves from their schematics with junction
areas and estimated wire loads; the table marks this "extracted core". The corners are tt
(3.3 V, 27 C), slow (ss, 3.0 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 85 C,
resistors and capacitors low). The worst value over the corners is given, with its corner.

The table below is from the CI run of 9c12c75, with four cells drawn. The clean-clone run of
9ae0fdc has every leaf but kx_rx extracted (kx_rx is drawn but simulated in the driver from its
schematic, see signoff/pending). Its figures, worst over the corners:

| figure | value |
|---|---|
| trimmed error at 27 C / at 0 and 85 C | +0.52 % / -2.77 % |
| THD at 1 MHz | 0.148 % (slow) |
| output impedance at 1 MHz | 142 kohm (fast) |
| transconductance bandwidth | 15.2 MHz (fast) |
| main / CM / PMOS / NMOS booster margins | 65.6 / 50.9 / 60.9 / 63.0 deg |
| compliance THD / supply current | 0.158 % / 1.69 mA |
| sine at tt / over corners | 497.95 uA / 443.8 to 565.0 uA |
| start-up / slowest of 90 mismatch dies | 5.52 ms / 9.63 ms |
| THD at 1 MHz over 30 dies at tt | 1.054 % on one die, missed and pending |
| SAR code error / model at 1 MHz | 1 code / -0.28 % |

The earlier table:

| row | limit | worst | corner | tt | slow | fast | source |
|---|---|---|---|---|---|---|---|
| trimmed amplitude error at 27 C, vdd 3.0 to 3.6 V (%) | +/-3 | +0.52 | fast, 3.6 V | +0.39 | +0.42 | +0.52 | extracted core |
| trimmed amplitude error at 0 C and 85 C (%) | +/-5 | -2.70 | tt, 85 C, 3.0 V | -2.70 | -2.66 | -2.54 | extracted core |
| THD at 1 MHz, 500 uA peak, 500 ohm (%) | at most 1 | 0.122 | fast | 0.092 | 0.119 | 0.122 | extracted core |
| output impedance at 1 MHz, worst of quiescence and both peaks (kohm) | at least 50 | 142 | fast | 239 | 300 | 142 | extracted core |
| transconductance -3 dB bandwidth, codes 0, 32, 63 (MHz) | at least 5 | 18.3 | fast | 19.2 | 18.8 | 18.3 | extracted core |
| main loop phase margin, codes 0, 32, 63, both peaks (deg) | at least 55 | 63.4 | slow | 64.9 | 63.4 | 65.6 | extracted core |
| common-mode loop phase margin, 500 ohm and 1.2 kohm (deg) | at least 45 | 51.0 | slow | 58.0 | 51.0 | 69.9 | extracted core |
| PMOS booster loops, least phase margin (deg) | at least 45 | 61.4 | fast | 62.0 | 63.9 | 61.4 | extracted core |
| NMOS booster loops, least phase margin (deg) | at least 45 | 63.3 | fast | 64.0 | 65.3 | 63.3 | extracted core |
| compliance THD, 1.2 kohm, worst of 10 kHz, 100 kHz, 1 MHz (%) | at most 1 | 0.133 | slow | | 0.133 | | extracted core |
| supply current at full drive, 1 MHz (mA) | at most 4 | 1.67 | tt | 1.67 | | | extracted core |
| sine from power-up, code 32, 100 kHz (uA) | 485 to 515 at tt | 498.0 | tt | 498.0 | | | extracted core |
| the same at every corner (uA) | 375 to 625 | 565.0 | fast | 498.0 | 444.0 | 565.0 | extracted core |
| untrimmed spread, 30 mismatch dies, mean +/- 3 sigma (%) | +/-25 | -6.3 | tt | -6.3 to +6.0 | | | extracted core |
| start-up to within 30 mV of vcm (ms) | at most 10 | 5.48 | fast | 3.82 | 5.01 | 5.48 | extracted core |
| start-up over 30 mismatch dies at each corner, slowest die (ms) | at most 10 | 9.18 | fast | 6.88 | 6.78 | 9.18 | extracted core |
| out against vcm at the operating point, 30 dies (mV) | +/-50 | +15.2 | tt | -9.7 to +15.2 | | | extracted core |
| bias current at the mirror pins against its twin (%) | at most 1 | 0.052 | slow | 0.045 | 0.052 | 0.052 | schematic (kx_bias alone) |
| SAR code against the best of 64 (codes) | at most 1 | 1 | tt and fast, 27 C | 1 | 0 | 1 | extracted core |
| THD at 10 MHz, stretch (%) | at most 1 | 3.19 | tt | 3.19 | 3.06 | 2.52 | extracted core, missed |
| output impedance at 10 MHz, stretch (kohm) | at least 20 | 15.2 | fast | 26.0 | 33.5 | 15.2 | extracted core, missed at fast |

The trim bench now trims as production does: it runs the controller's six steps in AC at 27 C
and 3.3 V and then measures with that code at the row's supply and temperature. The output
impedance is taken at quiescence and at both peaks of full drive with a DC servo holding out at
vcm; the peaks are the worst case (142 kohm at fast, positive peak). The start-up over mismatch
and the output offset are the project's own rows beside the locked ones. The drawn cells pass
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

The cell figures are from `signoff run signoff/CELL.toml` on commit cbeb0d9 (extracted layouts,
each ending in SIGNOFF PASS). `make crossings` has not been run on the driver with every leaf
drawn; doc/crossings.rst gives the crossings of the core with four cells drawn.

![load current at tt](doc/img/sine_tt.png)

The plot is the load current of the sine bench at tt, 10 ms after the supplies ramp up, from the
schematic. `make sine` writes it with `tools/plot_sine.py` (run on commit 51d3c88).

Layouts of the ten leaves (`tools/plot_layout.py` from the GDS that `make layout` writes):

![kx_bias](doc/img/kx_bias_layout.png) ![kx_opamp](doc/img/kx_opamp_layout.png)
![kx_abbuf](doc/img/kx_abbuf_layout.png) ![kx_rx](doc/img/kx_rx_layout.png)
![kx_lshift](doc/img/kx_lshift_layout.png) ![kx_dec3](doc/img/kx_dec3_layout.png)
![kx_mirror_p](doc/img/kx_mirror_p_layout.png) ![kx_mirror_n](doc/img/kx_mirror_n_layout.png)
![kx_boost](doc/img/kx_boost_layout.png) ![kx_cmota](doc/img/kx_cmota_layout.png)

The rows added since that run have these figures, from their own runs on the same circuits
(the CI run of the final commit repeats them):

| row | limit | tt | slow | fast | source and run |
|---|---|---|---|---|---|
| model against transistors, amplitude at 1 MHz (%) | +/-2 | -0.15 | -0.13 | -0.31 | model against extracted core, `make model-thd` |
| sar_tb failures (count) | 0 | 0 | | | model and RTL in Icarus, `make sar-tb` |
| sar_tb reset unknowns (count) | 0 | 0 | | | model and RTL in Icarus, `make sar-tb` |
| flow violations (count) | 0 | 0 | | | OpenROAD flow, `make flow` |
| flow setup slack, worst of slow and fast (ns) | at least 0 | 77.2 | | | OpenROAD flow, `make flow` |
| flow hold slack, worst of slow and fast (ns) | at least 0 | 0.119 | | | OpenROAD flow, `make flow` |

Three planted faults are caught in the same configuration: a lower block of R_X drawn too long
(sine_typical, 457.6 uA at tt), the output cascode booster of the NMOS mirror with its inputs
swapped (zout_1mhz, 0 kohm) and the controller keeping a bit on the inverted sense of above
(sar_bench_failures, 11). The layout fault of kx_boost is caught by LVS in its own configuration.
The datasheet (`doc/datasheet.rst`) gives the same figures with the characterisation of noise,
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
