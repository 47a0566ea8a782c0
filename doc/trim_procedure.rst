Production trim procedure
=========================

The amplitude of KARDIX is trimmed once, at 27 C and 3.3 V, by the on-chip successive
approximation controller ``kardix_trim``. The tester drives the stimulus, watches the load and
answers one question per step: is the load current amplitude above 500 uA peak?

Set-up
------

=================  ==========================================================================
item               value
=================  ==========================================================================
supplies           vdd 3.3 V, vddd 1.8 V, 27 C
vcm, vrx           1.6 V (vrx from a source of 10 ohm or less)
ibias              10 uA into the ibias pin
stimulus           inp = vcm + 80 mV peak at 100 kHz, from a 50 ohm source
load               100 nF in series with 500 ohm (0.1 %) to vss
comparison         load voltage against 250 mV (500 uA x 500 ohm), peak over one period
clock              ``clk`` at 10 MHz on vddd
=================  ==========================================================================

The stimulus runs until the output has settled at vcm (at least 10 ms after power-up) before
``start`` is raised.

Sequence
--------

1. Hold ``rst_n`` low for at least two clock cycles, then release it. ``trim`` reads 32.
2. Raise ``start`` for at least two cycles. The controller keeps code 32 as the first trial.
3. For each of the six bits, most significant first:

   a. Wait one full period of the stimulus (10 us) after the code changed.
   b. Compare the load peak with 250 mV over the next period. Drive ``above`` high if the peak
      exceeded it.
   c. Raise ``strobe`` at least two clock cycles after ``above`` is stable, and keep ``above``
      stable until two cycles after the rising edge of ``strobe``. Keep ``strobe`` high for at
      least two cycles.

   The controller samples ``above`` three clock cycles after the strobe edge (two synchroniser
   stages and an edge detector) and applies the next trial code on the following edge.
4. After the sixth strobe ``done`` rises and ``trim`` holds the final code until the next
   ``start`` or reset.

Timing
------

One decision takes two stimulus periods (20 us) at 100 kHz, so the whole trim takes about
130 us after ``start``. Strobing three clock cycles before a current peak lands each code change
on that peak. The blocking capacitor then sees no step in its charge, so the next comparison is
not disturbed by a decaying offset.

A free-running system clock may be used for ``clk``, since each decision waits for a strobe
edge. The strobe and ``above`` come from the tester and are synchronised inside the controller.

Result
------

A higher code means a longer R_X and a smaller current, so a bit is kept when the load is still
above target. The final code is the largest whose amplitude exceeds 500 uA, which is within one
code of the code nearest to 500 uA. The bench ``sar_trim`` runs the controller on the transistor
circuit, with the tester's comparator and sequencer as bench elements, and compares the code
with an AC sweep of all 64 codes.

The bench uses a compressed form of the sequence so that it fits in CI. The clock runs at 2 MHz
and each decision takes one stimulus period (10 us) instead of two. Each code change lands on a
negative peak of the load current, where the blocking capacitor's AC voltage is also zero, and
the comparator is read over the half period centred on the following positive peak. The
comparator output sets a latch directly, because at this clock a narrow peak can fall between two
clock edges. The controller makes the same six decisions as in production, and the whole trim
takes 75 us after the first step. The AC sweep starts each code's operating point from the
analog node voltages of code 32, which removes the gmin stepping that made the sweep take most
of the bench's time.
