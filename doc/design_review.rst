Design review
=============

The plan of the driver was reviewed before design by reviewers who had no part in it, working
concrete cases by hand. A second review of the plan found four more cases, and a review of the
first whole circuit found nine more (S-5 to S-13). A review of the drawn core found eight more
and one of the power-down plan's findings (S-14 to S-22). S-23 came from the start-up of the core
with M14's p-well junction simulated. The table keeps each finding, what was done about it and
the run that covers it. The benches named are in ``benches/`` and run in ``signoff run
signoff/kardix.toml``. Results from S-14 on are from the extracted leaves unless a row says
otherwise.

=====  =========================================  ========  =============================================  ===============================================
id     failing case                               severity  fix                                            covered by
=====  =========================================  ========  =============================================  ===============================================
DR-1   The string's return pin vrx sat outside    blocker   Kelvin tap at the string's bottom and a         sine, trim, untrimmed (vrx through 10 ohm);
       the loop, so the reference's source                  differential-difference first stage, so         the untrimmed deck with 50 ohm on vrx, run
       resistance added to R_tap (399 uA at tt,             V(sense) - V(bottom) = V(inp) - V(vcm). vrx     once at tt, gives 498.0 uA, the same as with
       code 32, with 50 ohm on vrx)                         carries only the return current                 10 ohm
DR-2   A six-level sense tree put a pole at 23    blocker   Two one-hot levels of eight transmission        stab_main at codes 0, 32 and 63 and at both
       to 118 MHz inside the main loop, and the             gates (560 ohm each at 3.0 V, ss, 0 C with      current peaks
       phase margin at code 63 fell to 20 to 48             the bodies at vrx), decoders on vdd. The
       deg                                                  sense pole is 160 to 300 MHz at codes 0 and
                                                            63 but 78 to 114 MHz at the middle codes,
                                                            where all eight first-level switches load
                                                            the divider
DR-3   Diode mirror inputs shrank the X window    serious   Regulated mirror inputs hold dp at vdd - 0.3    thd1m at every corner, compliance at slow,
       to 1.45 to 1.60 V at 3.0 V, ss, 0 C, so              V and dn at 0.3 V. M14 and M15 have their       stab_boost over the four loops at quiescent
       both peaks clipped                                   bodies at x. At slow and 650 uA, x spans        and at both peaks
                                                            1.448 to 1.752 V with the gates 0.22 V
                                                            inside the rails
DR-4   A one-pole CM OTA cannot meet crossover,   blocker   Integrator on fbg plus a proportional           stab_cm at every corner with 500 ohm and
       phase margin and the 10 kHz loss at once.            transconductance (about 80 uS) that injects     1.2 kohm, compliance at 10 kHz
       A sine started at zero phase leaves                  into node a, so the zero needs no 100 Mohm
       80 mV on C_block                                     resistor. Every sine starts in cosine phase
                                                            of the load current
DR-5   Start-up on a 25 uA pre-bias takes 12 ms   serious   100 uA pre-bias under the PMOS cascode, M_FB    startup at every corner with the load
       or never ends, and the integrator winds              for 60 to 140 uA, clamps on the integrator      returned to vss, and sine from power-up.
       up                                                   and on fbg, a clamp raise during the charge.    startup_mismatch over 30 dies at each
                                                            Made robust under mismatch by S-5               corner
DR-6   The zout bench read R_L instead of the     serious   The bench drives the load side and measures     zout, and tests/test_zout.py with 100 kohm
       driver                                               the driver's pin current through a 0 V          parallel 1 pF in place of the driver (within
                                                            source                                          1 % at 1 MHz and 10 MHz)
S-1    The sine bench started from the            serious   sine ramps every supply from zero, holds inp    sine at every corner
       operating point, so a driver that stays              at vcm for 10 ms and then runs the 100 kHz
       dead after power-up would still pass                 sine in the same run
S-2    Booster stability at a current peak was    serious   A DC-only servo at out sinks exactly the X      stab_boost and stab_main; a case whose out is
       taken with out pushed to a rail                      current, so out stays at vcm at each peak.      more than 50 mV from vcm or whose booster
                                                            The run gives no margin unless out is           output is within 0.3 V of a rail gives no
                                                            within 50 mV of vcm and every booster           figure, and the row fails
                                                            output is 0.3 V inside the rails
S-3    The trim controller had no strobe, so a    serious   kardix_trim has a strobe input, synchronised    sar_trim, doc/trim_procedure.rst
       free-running clock would finish the six              to clk, and decides once per rising edge.
       steps before the load responded                      The procedure gives the waits and the
                                                            stability of above around the strobe
S-4    R_X segments of 1.27 ohm cannot be drawn   serious   The upper 80 ohm is one block of parallel       kx_rx R_tap of 120.0 / 160.6 / 200.0 ohm at
       in res_high_po                                       units with a 63-segment divider of 2.72 kohm    codes 0 / 32 / 63 at tt, monotonic at every
                                                            across it, each segment three 5.73 x 1 um       corner; kx_rx is not drawn yet
                                                            units in parallel. The taps are the
                                                            divider's nodes
S-5    21 of 30 mismatch dies at tt did not       blocker   The clamp raise of kx_cmota lets go when vf     startup_mismatch (30 dies at each corner,
       settle within 10 ms of power-up, and the             passes 0.9 vcm, and a start current charges     project row), untrimmed_offset (30 dies,
       output's offset at the operating point               out while it is on. The integrator copies its   project row), startup at every corner,
       was 133 mV sigma                                     pair currents 1:1 at full current into two      stab_cm at every corner
                                                            rectifying halves with matched 1/800 copies,
                                                            so its offset is a few millivolts
S-6    zout was measured at quiescence only;      serious   zout measures at quiescence and at both         zout at every corner, tests/test_zout.py with
       at the peaks it falls to 337 kohm at                 peaks (servo on) and prints the worst. A        a known driver and a driver without X current
       1 MHz and 37 kohm at 10 MHz (tt)                     state gives no figure unless out is within
                                                            50 mV of vcm, the X current within 100 uA
                                                            of 500 uA and the transconductance within
                                                            20 % of 1/160 ohm
S-7    gmbw ran at code 32 only and normalised    serious   gmbw runs codes 0, 32 and 63 and prints the     gmbw at every corner
       to itself                                            worst. Each code's 100 kHz transconductance
                                                            must lie within 10 % of 1/R_tap, with R_tap
                                                            read from the tap voltage and the X current
                                                            in the same run
S-8    The trim bench took the best of 64 codes   serious   The bench runs the controller's search in AC    trim at every corner and row supply and
       and cost most of CI                                  (six points, MSB first, a bit kept while the    temperature
                                                            amplitude is above 500 uA) and measures with
                                                            that code
S-9    compliance, idd, untrimmed and sine could  serious   compliance fails a fundamental outside 300 to   compliance, idd, untrimmed, sine
       pass with the driver dead                            800 uA at any frequency, idd fails below
                                                            450 uA of load current, untrimmed fails when
                                                            out sits more than 200 mV from vcm, sine
                                                            fails when out is not within 30 mV of vcm
                                                            before the sine starts
S-10   No schematic carried a wire load           serious   Estimated metal2 loads on the long nets         stab_main at slow (63.4 deg), startup at tt
                                                            inside the schematic-only leaves and on the
                                                            nets between blocks; drawn cells take theirs
                                                            from extraction
S-11   The schematics were grids written by a     serious   Every leaf redrawn by hand with wires and its   netgen against the previous netlists, match
       program                                              own symbol; the writer is removed               for every leaf
S-12   Smaller items: kx_mirror_n had an          minor     The vdd port and the ibp diode are removed.     bias_pins (project row), stab_main at codes
       unused vdd port, kx_opamp an ibp diode               The mirror bias pins were measured at their     0, 32 and 63
       that biased nothing, the mirror bias                 own levels (0.05 % from their twins). Each
       pins sat outside the range kx_bias was               first-level switch is enabled by its group;
       checked over, and at middle codes the                the pole is 116 to 125 MHz at middle codes,
       sense pole was 78 to 114 MHz                         still below the budget and listed
S-13   On the ideal die start-up took 11.6 to     serious   The start-up redesign of S-5                    make crossings (doc/crossings.rst)
       12.0 ms at the hot crossings and at ff,
       3.6 V, 0 C
S-14   CI on a clean machine stopped at test      serious   requirements.txt pins numpy, matplotlib and    install, build and unit tests in a fresh clone
       collection, because .ci/run installed                pytest. .ci/run installs it, and the           with a new virtual environment's python3 first
       pytest only while tools/ and tests/                  Makefile's python target installs it before    on PATH (95 passed); .ci/run on a fresh clone
       import numpy and matplotlib (R2-1)                   any tool runs, so make sine works as written
                                                            on such a machine
S-15   The DDA's gain is gm_a / gm_b, and the     serious   Both tails are 4x copies (L = 5 um) of their   dda_gain_error in kx_opamp.toml (3 sigma -0.55
       two pairs of kx_opamp had separate L = 1             own diode, each degenerated by res_high_po,    to +0.57 % over 30 dies, extracted);
       um tails; a 3 sigma tail took THD at 1               drawn with the diode as one common-centroid    thd_1mhz_mismatch over 30 dies at tt; thd1m at
       MHz from 0.092 to 0.251 % (R2-2). One                row and the four inputs in common centroid     tt with 50 ohm on vrx, run once on the
       shared tail would make the gain follow               above. No tail is shared. A 1.8 pF capacitor   schematic op-amp (0.131 %, 497.8 uA)
       V(bottom) - V(vcm) (PD-2)                            on ibn keeps the main loop margin
S-16   The NMOS halves of the sense switches and  serious   Switch p-wells at pwb = 7/8 vrx and n-wells    kx_rx and kx_abbuf LVS; the pending rows
       kx_abbuf's M11 and M14 need isolated                 and deep n-wells at nwb = vrx + (vdd - vrx) /  well_junctions_internal and
       p-wells that no schematic showed, and the            7 from a divider in kx_rx, every junction      startup and restart with M14's p-well
       switch junctions were forward-biased at              reverse-biased from 1.47 to 1.73 V (ff 85 C,
       the low and high taps (R2-3)                         per half: NMOS 1.6 to 2.3 pA, PMOS 0.39 to
                                                            0.91 pA). M11 and M14 drawn in isolated
                                                            p-wells. M14's p-well and the deep n-wells
                                                            of kx_abbuf are simulated in the core, M11's
                                                            p-well and kx_rx's wells are not yet, see
                                                            pending
S-17   kx_boost's fold sources MP2 and MP3 sat    serious   MP2 and MP3 interleaved ABBA with end          kx_boost.toml and kx_cmota.toml (DRC, LVS,
       50 um apart, and kx_cmota's integrator               dummies; the integrator copies in two-row      boost_gain and cm_gm_p unchanged);
       copies sat in a plain row (R2-4)                     common centroid                                untrimmed_offset over 30 dies
S-18   The model took the X current as (inp -     serious   (inp - vcm) / R_tap; make trim-yield runs at   tests/test_model_fit.py with vrx 10 mV from vcm
       vrx) / R_tap, and the trim yield ran on              the tt, slow and fast parameters               in both signs; the yield at the slow and fast
       the tt parameters only (R2-5)                                                                       parameters is not run yet (pending row
                                                                                                           trim_yield_corners)
S-19   startup and startup_mismatch judged out    serious   After settling, inp steps by 80 mV; R_tap is   startup and startup_mismatch; the planted fault
       against vcm only, which the common-mode              read from the tap voltage and the X current    rx_string_open.patch (string wired to a stray
       loop sets with the X path dead (R2-6)                of that step, and the load must take 80 mV /   net), caught by startup
                                                            R_tap within 10 %, or the run gives no figure
S-20   sar_tb at its time limit printed a         minor     sar_tb counts an unfinished reset test as      cm_gm with ibp removed reads 0; trim prints
       passing reset count, cm_gm read 79.7 uS              unknown; cm_gm checks that each bias pin       trim_search_temp_c = 27 at every row
       with its ibp bias missing, noise, psrr               takes 9.5 to 10.5 uA at a diode level; noise,
       and codes had no working-driver check,               psrr and codes check out against vcm and
       and trim did not print the temperature of            1/R_tap at 100 kHz; trim prints the search's
       its search (R2-7)                                    temperature and supply
S-21   CI took 36 to 38 minutes; sar_trim took    minor     The code sweep starts each operating point     sar_trim at tt (best 32, SAR 31, 10.7 min with
       19 to 21 minutes a corner (R2-8)                     from the analog nodes of code 32 (about 3 s a  other runs beside it); the CI times in the
                                                            code instead of 20). The SAR transient runs    closing run
                                                            one period per decision at a 2 MHz clock.
                                                            thd1m runs 5 periods and thd10m 12, with the
                                                            same figures
S-22   startup_mismatch's slowest die took 9.18   minor     Not attempted in this round; the slowest die   startup_mismatch over 30 dies at each corner;
       ms against 10 at fast, the thinnest                  and its cause were not looked into             the pending row startup_margin
       margin of the driver
S-23   With M14's p-well junction in the core,    serious   The kit junction's 3 pohm series resistance    startup, startup_cold_low, restart_settle,
       start-up at slow stuck at out 2.86 V                 left x 345 uA short of Kirchhoff's law; the    restart_sine
                                                            junctions are simulated without it
=====  =========================================  ========  =============================================  ===============================================
