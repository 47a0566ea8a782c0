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

RESULTS_TABLE

## Use

The first command runs the main job: it builds the netlists and runs the whole driver from
power-up at the typical corner, printing the load current amplitude and writing
`doc/img/sine_tt.png`. The second is the project's test command, which CI runs.

    make sine
    make check

`make check` builds everything from source (schematics from their device lists, netlists from
the schematics, the trim logic), runs the unit tests and then `signoff run` on every
configuration in `signoff/`. The plot needs matplotlib (`pip install matplotlib`).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus bridge for d_cosim, xschem, Icarus
Verilog, Python 3 with pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges every figure against the locked limits (`signoff help`). Only a run that ends
in SIGNOFF PASS is signed off. Rows and parts not met yet are listed in `signoff/pending`, which
CI prints.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | leaf cells as xschem schematics, written from the device lists in `xschem/src/` by `tools/schematic.py` |
| `spice/` | `kardix_core.spice`, the level above the leaves |
| `rtl/` | `kardix_trim.sv`, the SAR trim controller |
| `benches/` | ngspice decks, one per figure of the specification, and the SAR tester |
| `tools/` | the project's own measurements (loop gain, trim code) and generators |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the known-answer decks |
| `doc/` | design review, design notes, trim procedure |
