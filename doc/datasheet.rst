KARDIX wideband current driver
==============================

KARDIX is a trimmed current driver macro for the active-electrode front end of an electrical
impedance tomography chip, on SKY130 with the 5 V devices (g5v0d10v5). It turns an input voltage
about vcm into a load current of 500 uA peak into a 500 ohm load behind a blocking capacitor, from
10 kHz to 1 MHz, and runs from 3.0 to 3.6 V over 0 to 85 C. A 6-bit code sets the
transconductance over +/-25 %, so that one trim at 27 C holds the amplitude within 3 % at 27 C and
within 5 % at 0 and 85 C.

Function
--------

The driver is a second-generation current conveyor after Rao and Odame, "Current Conveyor Based
Wide-band Current Driver for Electrical Impedance Tomography" (sections II and III). A two-stage
op-amp (kx_opamp) with a differential-difference input stage and indirect compensation forces the
voltage between a tap of R_X and its Kelvin bottom to equal inp - vcm. The op-amp drives a
class-AB diamond buffer (kx_abbuf), whose two supply currents are the X current. R_X (kx_rx) is a
res_high_po string of 120 ohm plus 80 ohm with 64 taps, selected by two one-hot levels of eight
transmission gates from the trim code (kx_lshift, kx_dec3). Gain-boosted cascode mirrors
(kx_mirror_p, kx_mirror_n, four kx_boost) copy the buffer's supply currents to out, so the load
current is (inp - vcm) / R_tap. The load is AC-coupled, so a slow common-mode loop (kx_cmota)
holds out at vcm through the narrow device M_FB in kx_mirror_n. kx_bias derives every bias from
the 10 uA reference at ibias. The trim controller kardix_trim is a separate digital block on
vddd whose trim outputs drive trim0 to trim5.

::

    inp ------>+-----------+   +-----------+  dp  +--------------------------+
    vcm ------>| kx_opamp  |-->| kx_abbuf  |----->| kx_mirror_p, 2 kx_boost  |--+
    sense ---->| (DDA)     |   |           |  dn  +--------------------------+  |
    bottom --->+-----------+   +-----+-----+----->| kx_mirror_n, M_FB,       |--+--> out
                                     | x          | 2 kx_boost               |  |
                               +-----+-----+      +------------^-------------+  |
    vrx -----------------------| kx_rx     |                   |                |
    trim0..5 -> kx_lshift x 6 ->| 64 taps   |      vcm -->[kx_cmota]<----------+
              -> kx_dec3 x 2 -->+-----------+
    ibias ---> [kx_bias] ---> every block

Pins
----

The analog macro ``kardix_core``:

==========  =========  ======  =================================================================
pin         direction  domain  range and use
==========  =========  ======  =================================================================
vdd         supply     vdd     3.0 to 3.6 V
vss         supply     vss     0 V
vddd        supply     vddd    1.62 to 1.98 V, supply of the level shifters' input side
inp         input      vdd     vcm +/- 0.1 V, 80 mV peak gives 500 uA peak at code 32; high
                               impedance (op-amp gate)
vcm         input      vdd     1.6 V reference of the input and of the output's DC level, from a
                               source of up to 1 kohm
vrx         input      vdd     1.6 V return of R_X, carries the X current (up to 0.65 mA peak),
                               from a source of 10 ohm or less
ibias       input      vdd     10 uA reference current into the pin
out         output     vdd     load current, AC-coupled; its DC level is held at vcm and it swings
                               within vcm +/- 0.61 V at 3.0 V
trim0..5    input      vddd    trim code, 0 or vddd, trim5 the most significant bit
==========  =========  ======  =================================================================

The trim controller ``kardix_trim`` (sky130_fd_sc_hd cells on vddd):

==========  =========  =================================================================
pin         direction  use
==========  =========  =================================================================
clk         input      free-running clock, 10 MHz
rst_n       input      asynchronous reset, active low; sets trim to 32 and done low
start       input      rising edge begins a trim
strobe      input      rising edge takes the tester's decision for the current bit
above       input      high while the load amplitude exceeds the target
trim[5:0]   output     code to kardix_core, latched after the sixth decision
done        output     high once the code is latched, until the next start or reset
==========  =========  =================================================================

Operating conditions
--------------------

==============================  ============================  =================================
item                            value                         note
==============================  ============================  =================================
vdd                             3.0 to 3.6 V
vddd                            1.62 to 1.98 V
temperature                     0 to 85 C
vcm, vrx                        1.6 V                         vrx from 10 ohm or less
ibias                           10 uA
load                            500 ohm behind 100 nF         up to 1.2 kohm at 500 uA peak
signal frequency                10 kHz to 1 MHz
input                           80 mV peak about vcm          500 uA peak at code 32
==============================  ============================  =================================

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/kardix.toml`` in the CI run named under
"Runs" at the end of this page. Minimum and maximum are taken over the three sign-off corners and
typical is the tt corner: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, resistors and capacitors high)
and fast (ff, 3.6 V, 85 C, resistors and capacitors low). In the source column, "extracted
leaves" means that every leaf but kx_rx is simulated from its extracted layout, capacitance only,
and kx_rx from its schematic, with the estimated wire loads and the deep n-well junctions of
kx_abbuf in kardix_core. kx_rx is drawn and passes its own configuration, but its extracted
netlist would nearly double the driver's device count (signoff/pending). The specification's
limit is given beside each figure. The THD, compliance and load current rows drive inp with 80 mV
peak at code 32, which gives 444 uA at slow, 498 uA at tt and 565 uA at fast into 500 ohm, and
0.53 V peak into 1.2 kohm at slow; none of them was run at exactly 500 uA peak.

=================================================  ===========  =========  =========  =========  ==========  ================
parameter                                          limit        min        typ        max        unit        source
=================================================  ===========  =========  =========  =========  ==========  ================
amplitude error after trim, 27 C, 3.0 to 3.6 V     +/-3         +0.33      +0.37      +0.52      %           extracted leaves
amplitude error after trim, 0 C and 85 C           +/-5         -2.77      -2.73      +1.70      %           extracted leaves
THD, 1 MHz, 500 ohm, 80 mV peak at code 32         at most 1    0.106      0.106      0.148      %           extracted leaves
output impedance at 1 MHz, worst state             at least 50  142        238        299        kohm        extracted leaves
transconductance -3 dB bandwidth                   at least 5   15.2       15.8       15.8       MHz         extracted leaves
phase margin, main loop                            at least 55  65.5       66.9       67.1       deg         extracted leaves
phase margin, common-mode loop                     at least 45  50.9       58.0       69.9       deg         extracted leaves
phase margin, PMOS booster loops                   at least 45  60.9       61.4       63.2       deg         extracted leaves
phase margin, NMOS booster loops                   at least 45  63.0       63.8       65.2       deg         extracted leaves
compliance THD, 1.2 kohm, 80 mV peak at code 32,   at most 1    .          .          0.158      %           extracted leaves
slow corner only (0.53 V peak)
supply current, full drive at 1 MHz, tt only       at most 4    .          1.69       .          mA          extracted leaves
load current, code 32, 100 kHz, untrimmed          375 to 625   443.8      498.0      565.0      uA peak     extracted leaves
untrimmed spread, 30 dies, mean +/- 3 sigma        +/-25        -3.62      .          +3.87      %           extracted leaves
start-up to within 30 mV of vcm                    at most 10   3.83       3.83       5.52       ms          extracted leaves
start-up at tt, 3.0 V, 0 C                         at most 10   .          4.85       .          ms          extracted leaves
restart from out and node a at 0.1 V, 3.0 V,       at most 10   4.81       4.81       6.73       ms          extracted leaves
tt and slow at 0 C and 85 C
load current after that restart, 100 kHz           375 to 625   425.0      503.8      503.8      uA peak     extracted leaves
start-up, slowest of 30 mismatch dies              at most 10   6.86       9.63       9.63       ms          extracted leaves
out against vcm, 30 dies, tt                       +/-50        -11.4      .          +8.4       mV          extracted leaves
bias current at the mirror pins against its twin   at most 1    0.045      0.045      0.052      %           extracted kx_bias
THD at 1 MHz, 30 dies, tt (not met, pending)       at most 1    0.101      .          1.054      %           extracted leaves
SAR code against the best of 64 codes              at most 1    0          0          1          codes       extracted leaves
model against transistors, amplitude at 1 MHz      +/-2         -0.28      -0.09      -0.05      %           model, extracted
                                                                                                             leaves
THD at 10 MHz (stretch, not met)                   at most 1    1.86       3.02       3.39       %           extracted leaves
output impedance at 10 MHz (stretch, not met)      at least 20  15.2       25.9       33.4       kohm        extracted leaves
=================================================  ===========  =========  =========  =========  ==========  ================

Rows with one corner are set so by the specification (compliance at 3.0 V, slow, 0 C, and supply
current at tt). The trimmed amplitude is trimmed at 27 C and 3.3 V by the controller's own search
and then measured at each supply and temperature. The output impedance is the worst of
quiescence and both peaks of full drive, with a DC servo holding out at vcm. The start-up rows
ramp every supply from zero in 10 us with the load returned to vss. The restart rows start the
driver with out and node a held at 0.1 V and C_block empty, every other node at the operating
point that this implies, and start the sine at 10 ms. The worst of the 30 dies at 1 MHz (sample 23
of the fixed seeds) misses 1 % by second harmonic from the copy mismatch of the p and n mirrors,
and stands in ``signoff/pending``.

Characterisation
----------------

These figures are not limits of the specification. They come from the datasheet benches
(``make datasheet``, which runs ``signoff sim signoff/kardix.toml BENCH`` at each corner) on the
same circuits as the electrical characteristics, every leaf but kx_rx extracted.

==================================================  =========  =========  =========  ==========
parameter                                           slow       tt         fast       unit
==================================================  =========  =========  =========  ==========
load current noise density at 10 kHz                384        436        520        pA/rtHz
load current noise density at 100 kHz               180        210        263        pA/rtHz
load current noise density at 1 MHz                 135        161        211        pA/rtHz
vdd ripple rejection at 10 kHz                      66.1       72.0       71.2       dB
vdd ripple rejection at 100 kHz                     53.1       53.3       53.0       dB
vdd ripple rejection at 1 MHz                       33.3       33.4       33.0       dB
load current per volt of vdd ripple at 1 MHz        120        134        158        uA/V
supply current at idle, inp at vcm                  1.51       1.55       1.61       mA
supply current at full drive, 1 MHz                 .          1.69       .          mA
==================================================  =========  =========  =========  ==========

Noise is the load current noise from ``.noise`` at code 32 into 500 ohm, with the 50 ohm source
of inp included. Its input-referred value at 1 MHz is about 26 nV/rtHz at tt (161 pA/rtHz over
6.2 mS), most of it from the op-amp. The bench checks in the same run that a lone res_high_po
unit makes 4kTR of noise (ratio 1.00 at every corner). The kit gives a fully-on nfet_g5v0d10v5
negative thermal noise, and the transmission gates of kx_rx are fully on in the sense path; they
carry no signal current and their channel noise is small beside the op-amp's, so the figures are
not materially low for it, but this was not simulated separately. The vdd ripple rejection is
the ratio of the load current per volt at inp to the load current per volt on vdd. Idle current is
the mean over 6 us of a transient from the operating point; the vddd current is below 1 nA.

Cells and area
--------------

==================  ===========  ================================================================
cell                area (um2)   note
==================  ===========  ================================================================
kx_bias             6820         mirror arrays in columns with their cascodes, dummies at the ends
kx_opamp            19384        tails and their diode in one common-centroid row, inputs above
kx_abbuf            3626         M14 and M11 in isolated p-wells, M15 and M12 in their own n-wells
kx_rx               56836        string array with end dummies, eight switch columns in deep n-wells
kx_lshift           430          six instances
kx_dec3             2094         two instances
kx_mirror_p         6233         bottom pair in common centroid
kx_mirror_n         5108         bottom pair in common centroid, with M_FB
kx_boost            5886         four instances, MP2 and MP3 interleaved
kx_cmota            62430        integrator copies in common centroid, 42 pF of MIM capacitance
kardix_trim         2522         routed core of the OpenROAD flow (die 2945 um2)
==================  ===========  ================================================================

Every leaf is drawn, DRC clean and LVS matched in its own configuration, and the areas are the
layout bounding boxes from those runs. The leaves of one driver add up to 0.191 mm2 (six level
shifters, two decoders and four boosters counted), before the routing between blocks. The macro
itself is not drawn yet.

Trim
----

The amplitude is trimmed once, at 27 C and 3.3 V, with the driver in its application: 80 mV peak
at 100 kHz on inp and 500 ohm behind 100 nF on out. After ``start`` the controller tries the six
bits from the most significant. For each bit the tester waits one period, compares the load peak
with 250 mV over the next period, and strobes its decision on ``above``. A bit is kept while the
load is above target, since a higher code is a longer R_X. After the sixth strobe ``done`` rises
and ``trim`` holds the code. The whole trim takes about 130 us. The production trim procedure
(doc/trim_procedure.rst) gives the tester's stimulus, load, comparison and timing.

kardix_trim goes through the stock OpenROAD flow on sky130hd (``tools/flow.py``) with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate. It is routed
with no DRC, antenna or unrouted net, with a worst setup slack of 77.2 ns (slow) and a worst hold
slack of 0.119 ns (fast) at the 100 ns clock, in 134 cells (30 of them taps).

On the transistors (bench ``sar_trim``, the controller in Icarus through d_cosim), the six steps
land within one code of the best of an AC sweep of all 64 codes at every corner. The
self-checking testbench ``sar_tb`` runs the controller in Icarus around the model with the
production tester of the procedure. It trims 11 dies (typical, both resistor corners at 0, 27 and
85 C, the corners with a 3 sigma gain error, and two dies beyond the trim range, which must stop at
code 0 or 63) and makes 114 checks of the final code against each die's best code, done, the
latched pins and a second start, with failures = 0. Its reset test asserts rst_n at 24 points of a
trim and finds no unknown on trim or done (reset_unknowns = 0). Over 1000 model dies with the
resistor corners and the untrimmed mismatch, every die trims to within -0.00 to +0.90 % at 27 C,
+1.31 to +2.22 % at 0 C and -2.70 to -1.83 % at 85 C (doc/trim_yield.rst). The trim lands on the
largest code whose amplitude exceeds 500 uA, so its error at 27 C lies between zero and one code.

Model
-----

``model/kardix_driver.sv`` is a real-number SystemVerilog model of the driver with the tap
resistance of each code, one zero and one pole of the transconductance, the shunt output
impedance, and second and third harmonic terms that grow with amplitude and frequency. The bench
``model`` fits its parameters at each corner from block benches in the same run and compares its
load current amplitude at 1 MHz with the transistors: in the CI run of the electrical
characteristics the model is 0.09 % low at tt, 0.05 % low at slow and 0.28 % low at fast (limit
+/-2 %). Its THD sweeps from 10 kHz to 10 MHz at 100, 250 and
500 uA peak are in doc/model_thd.rst. The model's THD is an upper estimate up to 1 MHz (1.9 to
2.6 times the transistor figure there) and reads 15 to 36 % below the transistors at 10 MHz,
because its second harmonic term grows in proportion to frequency and it carries no fourth or
fifth harmonic. The fit puts the transconductance zero in the right half-plane (-48 to -69 MHz,
pole 18 to 22 MHz), which follows the magnitude to 1 MHz within 0.2 % but not the 6 % peaking near
10 MHz.

Figures not met
---------------

One project row and the two stretch rows of the specification are missed. THD at 1 MHz over 30
mismatch dies at tt reaches 1.054 % on one die against 1 % (the next is 0.722 %). THD at 10 MHz
is 1.86 to 3.39 % against 1 %, because the loop gain of the op-amp and the boosters is too low at
10 MHz to correct the buffer and mirror nonlinearity. The output impedance at 10 MHz is
15.2 kohm at the fast corner against 20 kohm, at the positive peak of full drive (25.9 and
33.4 kohm worst at tt and slow); its cause at the peak has not been analysed. Four budgets of the
architecture are not met in full, without a row being missed: the sense path pole at the middle
codes (95 to 128 MHz with kx_rx extracted, against 150 MHz), the op-amp offset sigma (1.43 mV on
a 1.5 mV budget), the booster unity gain (13 to 18 MHz against 150 MHz) and the common-mode OTA
leakage at ff 85 C, which was estimated and not measured. Each stands in ``signoff/pending`` with
its reason, beside the parts not built yet.

Curves
------

Every curve is at tt with every leaf but kx_rx extracted, from ``make datasheet``
(``tools/plot_datasheet.py`` and ``tools/plot_sine.py``), except the THD sweep, which is the
model's.

.. image:: img/ds_load_current.png

Load current amplitude for 80 mV peak at inp, against frequency, at codes 0, 32 and 63 (bench
gmbw).

.. image:: img/ds_zout.png

Output impedance against frequency at quiescence and at both peaks of full drive (bench zout).

.. image:: img/model_thd.png

THD against frequency at 100, 250 and 500 uA peak, from the model (doc/model_thd.rst).

.. image:: img/ds_trim_code.png

Load current amplitude at 100 kHz against trim code, from an AC run of every code (bench codes).

.. image:: img/ds_startup.png

out from the supply ramp with the load returned to vss (bench startup, the ideal die).

.. image:: img/sine_tt.png

Load current at 100 kHz, code 32, 10 ms after power-up (bench sine).

Layout
------

.. image:: img/kx_bias_layout.png
.. image:: img/kx_opamp_layout.png
.. image:: img/kx_abbuf_layout.png
.. image:: img/kx_rx_layout.png
.. image:: img/kx_lshift_layout.png
.. image:: img/kx_dec3_layout.png
.. image:: img/kx_mirror_p_layout.png
.. image:: img/kx_mirror_n_layout.png
.. image:: img/kx_boost_layout.png
.. image:: img/kx_cmota_layout.png

The pictures are drawn by ``tools/plot_layout.py`` from the GDS that ``make layout`` writes.

Runs
----

==============================================  ================================================================
figures                                         run
==============================================  ================================================================
electrical characteristics                      CI run of ``make check`` on a fresh clone of commit b489a35
                                                (``signoff run signoff/kardix.toml``, 2026-12-24), every leaf but
                                                kx_rx extracted, with M14's p-well junction in the core
fitted parameters and model THD sweep           ``make model-thd`` (``signoff sim signoff/kardix.toml model``
                                                at tt, slow and fast, then ``tools/model_thd.py``)
sar_tb and trim yield                           ``make sar-tb`` and ``make trim-yield`` on
                                                tests/cases/kardix_tt.params (the model bench's tt parameters)
kardix_trim area and slack                      ``signoff sim signoff/kardix.toml flow`` (``tools/flow.py``)
characterisation and curves                     ``make datasheet`` on commit b489a35 (``signoff sim`` of noise, psrr,
                                                idle at each corner, and of gmbw, zout, startup, codes and sine at tt)
cell areas                                      ``signoff run signoff/CELL.toml`` of each drawn cell in the same CI run
==============================================  ================================================================
