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

Every figure below comes from the schematic (leaf netlists from xschem with junction areas,
no layout extracted yet), from the CI run of `make check` (`signoff run signoff/kardix.toml`)
on 2026-12-23 on commit 51d3c88, which ended in SIGNOFF OPEN. The corners are tt (3.3 V, 27 C),
slow (ss, 3.0 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 85 C, resistors and
capacitors low). The worst value over the corners is given, with the corner where it falls.

| row | limit | worst | corner | tt | slow | fast | source |
|---|---|---|---|---|---|---|---|
| trimmed amplitude error at 27 C, vdd 3.0 to 3.6 V (%) | +/-3 | -0.44 | tt, 3.0 V | -0.44 | +0.42 | -0.23 | schematic |
| trimmed amplitude error at 0 C and 85 C (%) | +/-5 | -3.46 | tt, 85 C, 3.0 V | -3.46 | -2.65 | -3.20 | schematic |
| THD at 1 MHz, 500 uA peak, 500 ohm (%) | at most 1 | 0.118 | slow | 0.087 | 0.118 | 0.083 | schematic |
| output impedance at 1 MHz (kohm) | at least 50 | 395 | fast | 514 | 588 | 395 | schematic |
| transconductance -3 dB bandwidth (MHz) | at least 5 | 25.7 | fast | 27.3 | 27.1 | 25.7 | schematic |
| main loop phase margin, codes 0, 32, 63, both peaks (deg) | at least 55 | 62.0 | slow | 63.6 | 62.0 | 64.7 | schematic |
| common-mode loop phase margin, 500 ohm and 1.2 kohm (deg) | at least 45 | 50.1 | slow | 56.2 | 50.1 | 64.6 | schematic |
| PMOS booster loops, least phase margin (deg) | at least 45 | 58.0 | fast | 58.7 | 60.7 | 58.0 | schematic |
| NMOS booster loops, least phase margin (deg) | at least 45 | 57.1 | fast | 58.5 | 60.5 | 57.1 | schematic |
| compliance THD, 1.2 kohm, worst of 10 kHz, 100 kHz, 1 MHz (%) | at most 1 | 0.127 | slow | | 0.127 | | schematic |
| supply current at full drive, 1 MHz (mA) | at most 4 | 1.67 | tt | 1.67 | | | schematic |
| sine from power-up, code 32, 100 kHz (uA) | 485 to 515 at tt | 498.0 | tt | 498.0 | | | schematic |
| the same at every corner (uA) | 375 to 625 | 565.0 | fast | 498.0 | 444.0 | 565.0 | schematic |
| untrimmed spread, 30 mismatch samples, mean +/- 3 sigma (%) | +/-25 | -7.4 | tt | -7.4 to +6.2 | | | schematic |
| start-up to within 30 mV of vcm (ms) | at most 10 | 7.22 | slow | 6.32 | 7.22 | 6.03 | schematic |
| SAR code against the best of 64 (codes) | at most 1 | 1 | tt and fast, 27 C | 1 | 0 | 1 | schematic |
| THD at 10 MHz, stretch (%) | at most 1 | 3.31 | tt | 3.31 | 3.22 | 2.60 | schematic, missed |
| output impedance at 10 MHz, stretch (kohm) | at least 20 | 43.7 | fast | 59.3 | 70.1 | 43.7 | schematic |

The trim bench takes the best of the 64-code sweep, while production trims with the SAR
controller, which may land one code (0.79 %) away. With that code added the worst trimmed error
is 1.2 % at 27 C and 4.3 % at 0 and 85 C. Start-up holds at the three corners but not under
mismatch: in a 30-sample run at tt outside CI only 9 samples settled within 10 ms, which is on
the pending list.

![load current at tt](doc/img/sine_tt.png)

The plot is the load current of the sine bench at tt, 10 ms after the supplies ramp up, from the
schematic. `make sine` writes it with `tools/plot_sine.py` (run on commit 51d3c88).

The model row, the logic bench and the OpenROAD flow rows have no figure yet. They are listed
with the layout, the planted faults and the other parts still to come in `signoff/pending`, so
the run ends in SIGNOFF OPEN until they are built, and nothing in this table is
signed off.

## Use

The first command runs the main job: it builds the netlists and runs the whole driver from
power-up at the typical corner, printing the load current amplitude and writing
`doc/img/sine_tt.png`. The second is the project's test command, which CI runs.

    make sine
    make check

`make check` builds everything from source (netlists from the schematics, the four drawn cells
from their Magic scripts, the trim logic), runs the unit tests and then `signoff run` on every
configuration in `signoff/`. `make crossings` runs each block's shortest bench at the crossings
of the operating ranges outside CI and writes `doc/crossings.rst`. The plots need matplotlib
(`pip install matplotlib`) and the layout pictures the klayout module (`$PYTHON_EXE
tools/plot_layout.py build/layout/CELL.gds doc/img/CELL_layout.png`).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus bridge for d_cosim, xschem, Magic,
netgen and KLayout for the drawn cells, Icarus Verilog, Python 3 with pytest, the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the
locked limits and checks DRC, LVS and extraction of the drawn cells (`signoff help`). Only a run
that ends in SIGNOFF PASS is signed off. Rows and parts not met yet are listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | leaf cells as hand-drawn xschem schematics with their symbols |
| `spice/` | `kardix_core.spice`, the level above the leaves, with the estimated wire loads between blocks |
| `layout/` | one Magic Tcl script per drawn cell (kx_mirror_p, kx_mirror_n, kx_boost, kx_cmota), run by `make layout` into `build/layout/` |
| `rtl/` | `kardix_trim.sv`, the SAR trim controller |
| `benches/` | ngspice decks, one per figure of the specification, the drawn cells' own benches and the SAR tester |
| `tools/` | the project's own measurements (loop gain, trim code), the layout and sine plots and the crossings table |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` outside CI |
| `tests/` | unit tests; `tests/cases/` holds the known-answer decks and `tests/faults/` the planted faults |
| `doc/` | design review, design notes, trim procedure, crossings, layout pictures |
