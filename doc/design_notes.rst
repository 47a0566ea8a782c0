Design notes
============

Each entry is a failure met while the first cut of the driver was designed, with its cause and
the fix. Figures are from the schematic, at the corner named.

X path
------

Buffer quiescent current 95 uA instead of 150 uA
   The diamond's replicas were 5:1 copies of M14 and M15 at L = 0.5 um. They sit at about 2.5 V
   of drain voltage against 1.1 to 1.4 V on the output devices, and DIBL at that length moved the
   copy. The replica ratio is now 9.1 and the follower bias 2.5 times the reference, which gives
   149 uA at tt and -6 % / +8 % over the slow and fast corners.

R_X 188 ohm where 120 ohm was meant
   res_high_po has about 73 ohm of end resistance at W = 5.73 um on top of its body, so sizing by
   325 ohm per square alone is wrong for short units. Every unit of the string is sized with its
   end resistance included.

Slow second pole of the op-amp
   The second-stage PMOS at L = 4 um, matched in current density to the load, put 0.5 pF on the
   first-stage output and the second pole near 60 MHz. It is now at L = 1 um, with its width set
   so that the first-stage output sits at the diode side's voltage. Systematic offset stays under
   0.2 mV over corners.

Offset sigma 2.8 mV with 24/2 input devices
   The kit's mismatch for the 5 V NMOS is about 12 mV um, twice the value the budget assumed.
   Larger inputs alone lowered the mirror pole and the sense pole and took the phase margin to
   44 to 52 deg. The inputs are now 56/4, the loads 30/3 with 8 kohm source degeneration, and the
   common-gate device of the indirect compensation is narrow (W = 8 um) so that its zero sits near
   40 MHz. Sigma is 1.40 mV over 100 seeds at tt, on the 1.5 mV budget.

First-stage loads in triode
   The cascode gate was taken from the ibp bias pin, whose diode cannot go below about 0.7 V. A
   separate weak PMOS diode fed from a copy of ibn now sets it.

Main loop margin at the middle trim codes
   With every block in place the main loop kept 58 to 69 deg at codes 0 and 63 but only 51.8 deg
   at code 32 and the positive peak (slow corner). At the middle codes all eight first-level
   switches load the tap divider where its resistance is highest, and the sense pole falls to 78
   to 114 MHz, against at least 150 MHz at the ends. The compensation capacitor was raised from
   16.5 x 16.5 um to 19 x 19 um, which moves the crossover away from that pole. The worst case at
   slow is now 62.0 deg (stab_main, code 32, positive peak).

Z path
------

NMOS output booster connected with the wrong sign
   The top level first wired the NMOS output booster as inp = a, inn = dn. The cascode source
   follows its gate, so that loop was positive feedback and latched with node a at 0 V. It is now
   inp = dn, inn = a, the same pattern as the PMOS side.

Output booster loops close to instability
   The first booster crossed over at 300 to 420 MHz, at its own fold-node pole, with -3 to 27 deg
   of margin. A MIM capacitor on each cascode gate and a slower booster put the crossover near
   40 MHz with at least 57 deg.

Input booster loop oscillated at 10 uA
   The right-half-plane zero of the regulated input and the pole at dp both fall with the input
   device's weak-inversion gm, which at 10 uA is no larger than the booster's. Booster gm was cut
   about five times with long input pairs, and a 0.4 pF Miller capacitor with about 4 kohm in
   series was placed from gp to dp (and gn to dn). The booster's unity gain is now 13 to 18 MHz
   into 0.5 pF, below the 150 MHz of the plan. The current copy bandwidth is still 71 MHz or more.

Booster fold nodes
   The first sizing left the output unable to reach 2.4 V at slow, and the next put the fold
   sources near triode with 43 dB of gain. A 3/2 cascode-bias diode gives 51 dB.

Pre-bias source 83 uA instead of 100 uA
   It has only 0.3 V across it while its diode sees a full gate voltage. A 12:1 ratio gives 99.4
   to 100 uA.

M_FB in triode
   Node a sits at 0.3 V, so a degenerated M_FB cannot be saturated. It works in triode with about
   470 ohm of degeneration, which keeps its transconductance within 2:1 (88 to 135 uS) over 60 to
   140 uA.

Support cells
-------------

R_X segments of 1.27 ohm cannot be drawn
   The upper 80 ohm of the string is one block of parallel units, with a 63-segment divider of
   2.72 kohm across it, each segment three W = 5.73 um, L = 1 um units in parallel. The sense taps
   are the divider's nodes.

Sense switches at 1.97 kohm
   With their bodies at the rails the switches lost their NMOS half to body effect at 1.73 V,
   3.0 V, ss, 0 C. With both bodies at vrx they are 560 ohm.

Bias generator with a zero-current state
   The wide-swing cascode bias of kx_bias can rest with its cascode gate at 0 V. A start path
   feeds that branch from the input side.

CM OTA integrator leaking
   A plain capacitor on fbg gave a DC gain of about 50 and 46 mV of static error. A Miller
   integrator (common-source stage with the capacitor from fbg to its input) brings it to a few
   millivolts.

Mixed-width copies in the CM OTA
   Copies between devices of W = 3 um and W = 30 um were up to 50 % off at ss because they fall in
   different model bins. The slew boost was then on at idle and the slow-corner loop went
   unstable. Equal finger widths with nf, and a dead zone set by a current ratio, fixed it.

CM OTA follower offset
   A wide linear range turned output-mirror mismatch into 13 to 35 mV of offset. A cascoded
   output mirror fixed it.

Long 5 V devices
   pfet_g5v0d10v5 at L = 40 um gives "could not find a valid modelname" in ngspice. The 5 V models
   stop at L = 20 um, so no device is longer.

Common-mode loop
----------------

Start-up overshoot to 3.1 V and 4 ms ringing
   The first integrator had three regimes: linear but limited to about 90 pA up to 50 mV of
   error, then about 4.5 mV/ms of fbg travel up to 130 mV, then a hard slew boost. From the supply
   ramp out overshot to about 3.1 V and had not settled by 10 ms at any corner. The integrator is
   now a degenerated pair that stays linear over about +/-0.6 V, and the boost is gone.

Integrator wind-up behind the fbg clamp
   While the clamp held fbg during the charge of the blocking capacitor, the integrator's input
   node ni ran up to 2.2 V and took about 3 ms to come back. A tenth of the clamp current is now
   mirrored out of ni, so the integrator itself holds fbg at the clamp.

Loop margin of 28.8 deg after the new integrator
   The degenerated pair was 2.5 times stronger than the old one. The output copy ratio went from
   520 to 2080, which restored 51 deg.

Static error of -27.5 mV at the fast corner
   The integrator's two copy mirrors saw different drain voltages (ni at 1.14 V, its twin at
   0.76 V). Both the PMOS and the NMOS copies are now cascoded, so the two nodes match whatever ni
   does. The static error is +2.8, +13.1 and -1.9 mV at tt, slow and fast.

Clamp replica off by 0.2 to 0.3 V
   M_FB runs in triode with about 0.25 V across it, but the first replica was a diode, so the
   clamp stopped fbg well short of its final value at ff 85 C. The replica is now a triode device
   at one sixth of M_FB with six times its degeneration, its drain held at the level of node a by
   a cascode.

Slow tail after the first crossing
   A clamp 40 uA below the final M_FB current left the integrator a long way to travel after out
   reached vcm. A 10 uA tail steered by vf against vcm now raises the clamp to about the final
   fbg during the charge and lets go as vf reaches vcm. Start-up takes 5.9, 7.6 and 5.9 ms at tt,
   slow and fast.

Margin of 43 deg with a smaller integrating capacitor
   Cutting C_i to 15 pF to shorten the tail took the slow-corner margin below the limit. With the
   clamp raise the tail no longer matters, and C_i is 22.1 pF (51.8 deg at slow, 500 ohm).

Start-up figures that depended on the simulator settings
   Decks run without ``set ngbehavior=hsa`` gave 8.85 ms at fast where the same netlist under the
   sign-off settings gave 10.87 ms. Every start-up figure quoted here comes from ``signoff sim``
   or from decks with the same settings.

Start-up under mismatch
   A 30-sample mismatch run of the start-up bench at tt, run once outside CI, settled in 1 of
   30 samples, with out at 0.72 to 1.81 V after 14 ms. The follower, degenerated pair and
   divide-by-59 copies that made vf turned 15 to 20 % copy mismatch into about 140 mV of out-to-vf
   offset. The filter is now a passive RC (16 megohm of res_high_po into 20 pF), which has no
   offset, and 9 of 30 samples settle within 10 ms (out 1.10 to 1.75 V at 14 ms). This was still
   open after that round. In the samples that end low the start-up raise latches: it holds fbg at about 1.82 V
   while the part needs 1.75 V or less, and it stays on because vf stays below vcm. The rest of
   the spread is integrator offset from the divide-by-2080 copies at 1 nA (about 50 mV sigma).
   A hold-off that stops the raise while out is not rising cured the latch, and an integrator of
   large stacked devices cut the offset to about 20 mV, but each took the fast corner's start-up
   to 12 to 14 ms. The second round below fixed both.

Start-up under mismatch, second round
   Two causes kept most mismatch dies from settling. The clamp raise held fbg at a replica of
   the typical M_FB current until vf reached vcm, and a die that needed less current could not
   charge the blocking capacitor past about 1.1 to 1.4 V, so vf never got there and the raise
   never let go. The integrator's own offset was about 60 mV sigma at the operating point
   (-443 to +153 mV with the latched dies), because its two sides were copied down by 2080 in
   devices of 10 to 20 um2 whose current mismatch is 10 to 20 % at 1 nA, and every percent of
   copy mismatch was about 3.7 mV at the input.

   The raise is now steered by vf against vst = 0.9 vcm, a ten-unit res_high_po divider of vcm
   (0.4 uA from the reference), and while it is on MXS adds 40 uA into out. The raise therefore
   lets go at a level every die reaches, whatever the preset does to M_FB. Steering it from out
   instead of vf gave 21 kohm of output impedance at 1 MHz and 2.2 % compliance THD, because the
   steering pair then sat in the signal path; vf is filtered at 500 Hz, so the pair sees 30 mV
   of the 10 kHz compliance swing and nothing at 1 MHz.

   The integrator's pair currents are now copied 1:1 at full current (W = 10 to 20 um,
   L = 20 um) and subtracted into two nodes, each with a diode (MDB, MDA) whose ten-device series
   copy feeds the integrating node. The diode and its copy are built of 1 um fingers at
   L = 4 um in both polarities, so the division (about 800) holds in weak inversion and both
   halves have the same gain. A first version with L = 1 um PMOS diodes and L = 20 um copies had
   a PMOS ratio of 98 against 1490 for the NMOS half, and the loop kept only 12.8 deg at slow. A
   standing current (MQA and MQB, a fiftieth of the 10 uA bias by size) keeps both halves on near
   balance, so the small-signal gain is defined there. The offset is now -5.7 to +9.9 mV over 30 dies at tt.

   The division sets the loop's zero. With diodes of 200, 130, 80 and 50 fingers the slow corner
   kept 56, 64, 51 and 37 deg, and at tt 6, 3, 0 and 0 of 30 dies missed 10 ms (slowest settled
   die 11.7, 12.0, 8.6 and 6.8 ms). The cell uses 80 fingers, and doubling and then quadrupling
   the standing current took the worst fast die from 9.9 to 9.5 and 8.9 ms by keeping both halves
   on over more of the recovery. These runs steered the raise from out; the move to vf came after
   them and gave 6.8, 7.5 and 8.3 ms for the slowest die at tt, slow and fast. Figures from
   ``signoff sim`` of the startup and stab_cm benches with the mirrors and booster extracted and
   kx_cmota on its schematic; the CI figures with kx_cmota extracted are in the README.

   Attempts that were not kept are recorded here because they bound the design. Releasing the
   raise on out at 0.8 vcm with the old integrator removed the latch but left 15 of 30 dies
   unsettled and the nominal fast corner at 11.4 ms. Making both halves NMOS with a 1:1 PMOS
   mirror at tens of picoamperes latched out at the upper rail once a half turned off. Slowing
   the front end (85 nA tails, 4.4 Mohm of degeneration) left the loop at 29.7 deg at slow.

Support cells, second round
---------------------------

Bias pins of the mirrors
   kx_mirror_n holds its reference pin ibn_mnr at 0.3 V and kx_mirror_p holds ibp_mpr at
   vdd - 0.34 V, outside the 0.7 V window that kx_bias had been checked over. The bias_pins
   bench holds those two outputs at their own levels and their twins at 1.5 V. The cascoded
   outputs differ by 0.045 to 0.052 % at the three corners (``signoff sim signoff/kardix.toml
   bias_pins``, schematic), so no change was needed. The first version of the bench included the
   driver fixture, whose input resistor is left unconnected without the driver, and its
   operating point settled on a false solution 7 % high. A power-up transient of the same deck
   gave the figures above, and the bench now defines its own sources.

Unused op-amp bias
   kx_opamp terminated its ibp bias current in a diode that biased nothing. The diode, the pin
   and the matching sink of kx_bias were removed, which saves 10 uA (idd 1.672 to 1.662 mA at tt,
   schematic).

Sense path pole at the middle codes
   Each first-level switch of kx_rx is now enabled by its group as well (a NOR of sel_lob and
   sel_hib with an inverter, the sub-cell kx_and2), so only the selected switch is on. At
   ss, 0 C, 3.0 V the pole is 116 to 125 MHz at codes 8 to 44 (97 to 105 MHz before), and the
   main loop keeps 63.6 deg at slow (61.1 deg before, worst at code 32 and the positive peak).
   The pole is still below the 150 MHz budget at the middle codes.

Model, trim logic and planted faults
------------------------------------

Swapped booster caught by zout
   The planted fault that swaps the inputs of the NMOS output cascode booster was first aimed at
   stab_boost. The bench found the booster railed in every state and wrote no probe files, so
   ``tools/loopgain.py`` stopped on a missing file and both booster rows were not measured. That
   fails CI but is not a catch, so the fault is aimed at zout_1mhz, whose own checks find out
   1.70 V from vcm at quiescence and print 0 kohm (``signoff sim signoff/kardix.toml zout
   --corner tt`` on a patched copy). A lower block of R_X at 17.665 um gives 457.6 uA in
   sine_typical at tt (498.0 uA without it).

Model fit
   An AC reading of R_tap with the open-loop op-amp on the sense node read 0.02 % low, because
   the op-amp's gate capacitance draws current from the taps while its output swings. The model
   bench reads R_tap at DC, where it matches gmbw. A reset in ngspice drops an ``option temp``,
   so the second temperature for tc1 is set without one and the codes are stepped through the
   trim sources. The fitted zero lies in the right half-plane at every corner, because one pole
   and one zero cannot follow the 6 % peaking near 10 MHz. The model meets the row within 0.31 %
   at 1 MHz, but its THD there is 1.9 to 2.6 times the transistors' (doc/model_thd.rst).

Model under an unknown code
   An unknown trim code made R_tap NaN, and the pole state then stayed NaN after the code became
   known. The model now holds its state while the code is unknown. Its step grid also began before
   a testbench could set step_ns, so it now starts at load().

Noise bench
   ngspice's meas does not run on noise plots, so the noise bench reads the spectrum at sweep
   points 20, 40 and 60 (10 kHz, 100 kHz and 1 MHz at 20 points a decade) and checks their
   frequencies.

Drawn leaves and the review's repairs
-------------------------------------

Unmatched op-amp tails
   The two input pairs of kx_opamp took their tails from two separate L = 1 um copies of the
   bias diode, and the DDA's gain gm_a / gm_b followed their mismatch (gain error sigma 1.93 %
   over 30 dies at tt, schematic). Both tails are now 4x copies (L = 5 um, W = 160 um) of their own
   diode M18 fed by 10 uA, each degenerated by four res_high_po strips, and the tails and M18 are
   drawn as one common-centroid row. The gain error sigma is about 0.2 % and the offset sigma is
   unchanged (1.43 mV over 100 seeds on opamp_gain, old and new op-amp alike).

Main loop margin after the tail change
   Moving the tails off ibn removed about 80 fF from that node. The second stage's swing then
   coupled through M13 into ibn and through M16 into the cascode bias, and the margin at slow fell
   to 59.7 deg (57.2 deg extracted). A 1.8 pF MIM capacitor C2 on ibn restores 67.1 deg at slow
   on the schematic.

THD rise from tail headroom
   With 0.14 V across the degeneration the tails sat 0.09 V above V_DSsat, and the 5 mV that vrx's
   10 ohm adds to pair B's common mode moved the two tails differently (THD at 1 MHz 0.104 % at
   tt). Wider tails and longer resistors give 0.21 V of margin at slow and 0.0947 % at tt.

Sense switches with their bodies at the rails
   With the NMOS bodies at vss and the PMOS wells at vdd, the switches measured 1.08 and
   2.59 kohm at 1.73 V (ss, 0 C, 3.0 V), and widening them would have lowered the sense pole. The
   NMOS halves now sit in isolated p-wells at pwb = 7/8 vrx (1.40 V) and the PMOS halves and deep
   n-wells at nwb = vrx + (vdd - vrx) / 7 (1.80 V at 3.0 V), from a 15-unit res_high_po divider
   inside kx_rx that returns to vrx. Every junction is reverse-biased at any tap from 1.47 to
   1.73 V, and each switch is 413 to 637 ohm there.

Sense pole lowered by the drawn tap wiring
   Extracted, the sense path pole at the middle codes is 95 to 128 MHz against 128 to 171 MHz on
   the schematic, because each tap carries 55 to 77 fF of third-metal track from the string to its
   switch column. The main loop keeps 60.9 deg at slow with kx_rx extracted. A floorplan with
   short tap connections is needed to reach the 150 MHz budget.

Isolated wells reached by name from the core
   The junction diodes of kx_rx's p-wells (pwb to nwb) and of M11's p-well (gp) were first put in
   kardix_core with dotted names into the leaf instances. ngspice did not join them to the leaves'
   nets: pwb floated to 2.02 V and the supply ramp stopped with a time step too small. Only the
   junctions on the core's own nets (M14's p-well at x, the deep n-wells to the substrate) are
   simulated. The others need the wells brought out as ports.

Start-up stuck once M14's p-well junction was simulated
   With the kit's pw2dn junction of M14's p-well (296.5 um2, x to vdd) in the core, the start-up at
   slow ended with out at 2.86 V and fbg at the rail, with v2 at 1.480 V against 1.413 V in a
   normal start. A run of the same deck with every device current saved showed the buffer driving
   350.6 uA into x while the string, the junction and the wire load took 5.1 uA between them, so
   the converged solution broke Kirchhoff's current law at x by 345 uA. The kit gives the junction
   rs = 900e-12 ohm, which ngspice divides by the area in um2 to 3 pohm, a conductance of 3.3e11 S
   between x and the diode's inner node. The solver's tolerances cannot resolve the current through
   it, so x carries a false current of hundreds of microamperes whose size and sign follow the
   trajectory. Earlier runs with out held at 0.17 V at slow and at 2.63 V at tt, 3.0 V, 0 C fit the
   same effect with other false currents, and were not repeated here. The same deck with a copy of
   the model at rs = 0 started normally, and the KLU solver kept the false current. The junction is
   reverse-biased by 1.25 to 2.15 V over the swing of x at 3.0 to 3.6 V, and the deep n-wells by
   vdd, so the series resistance has no physical effect there. The core now instances kx_pw2dn and
   kx_ps2dn, the kit's two deep n-well junctions with rs removed, which tools/kit_junction.py
   writes from the kit's own model file at build time. These runs were plain ngspice on the slow
   deck of ``signoff sim signoff/kardix.toml startup``, every leaf but kx_rx extracted, with
   ``.options savecurrents`` for the currents.

   The bench restart starts the driver with out and node a held at 0.1 V and C_block empty, the
   state of the earlier report, and lets every other node take the operating point that this
   implies. Holding fbg at 1.71 V as well fights the start-up clamp, whose anti-windup then drives
   ni to its lower limit. From that state, in plain ngspice on the same views without the junction,
   out took about 12 ms to settle at slow and more than 14 ms at ss, 3.0 V, 85 C, because the
   integrator moves fbg by only about 0.1 V/ms. That case is listed in signoff/pending.

   With the junctions in, ``signoff sim crossings/kardix_crossings.toml startup restart`` at the
   six crossings, every leaf but kx_rx extracted (tt, 3.0 V, 0 C and the five of doc/crossings.rst)
   gave start-up times of 4.84 to 7.12 ms and restart times of 4.81 to 7.09 ms, the longest at ss,
   3.0 V, 85 C, with 424 to 591 uA of sine after the restart.

Code sweep dominated by gmin stepping
   The 64-code AC sweep of sar_trim rebuilt the circuit and solved each operating point from zero
   with gmin stepping, about 20 s a code (22 min at tt). The trim drivers are now altered in place
   and every analog node starts from the operating point of code 32 as a nodeset, so each code
   converges directly in about 3 s with the same amplitudes. The SAR transient itself runs one
   stimulus period per decision at a 2 MHz clock (4.3 min instead of about 10 at tt).

Latch-up spacing in the drawn leaves
   Magic's rules flagged p-diffusion more than 15 um from an n-tap in kx_bias (30 um single-finger
   PMOS devices in two stacked rows) and in kx_opamp (28 um input fingers). kx_bias now draws them
   as two 15 um fingers with an n-tap row between the rows, and its schematic gives nf = 2 so that
   the junction areas match; the op-amp's inputs are 14 um fingers.

Layout slips caught by LVS and DRC
   kx_lshift's net3 track stopped short of the output inverter's gate via, so y never switched.
   kx_rx's sel_lo inverters had no second-metal link from their PMOS drains to the output line,
   one n-well stripe ended 0.86 um from its ring, and the third-metal via pads were under the
   minimum area. Each was mended in its script.
