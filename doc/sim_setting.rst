Simulator setting of the column benches
=======================================

The column benches (conversion, row_history and dark_pixel) simulate the whole column on
transistors with gear integration and reltol = 1e-4 from the sign-off header, xtrtol = 7, KLU,
1 TOhm from every node to ground and ngspice's default chgtol of 1e-14. The step is capped at the
print step of 10 ns, and a deck that stops with a time step too small runs again, landing
included, with its step capped at 9.7 ns and then at 8.3 ns.

Nearly all of a conversion's time is device evaluation at the steps crowded into the few
nanoseconds after each clock edge. The truncation tolerance of a device's charge is xtrtol
times the larger of abstol plus reltol times its current, and reltol times the larger of its
charge and chgtol over the step. chgtol and xtrtol therefore set the number of points, while
reltol, abstol and the solver do not. A looser setting is taken only where
the code less the ideal code of the input that the run itself sampled (the residual) agrees
with the present setting within one code on every input at every corner, with the landing run
at the same setting as its full run. The sampled input itself moves with the step sequence by
up to 40 mV (Design failures, Code moved by the step sequence), so codes are never compared
across settings, only residuals.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - Q
     - The whole `.ci/run` on a clean clone of commit ec22c3b on 2026-12-23, at the present
       setting (Results, in the helder-column overview).
   * - W
     - The whole `.ci/run` on a clean clone of commit 97f8d8b on 2026-12-24, at the present
       setting (Results, in the helder-column overview).
   * - U
     - `signoff sim signoff/helder.toml conversion --corner tt,ss_cold,ff_hot -j 1` on commit
       1b68700 with `.option chgtol=1e-13` added to the column deck, on 2026-12-24. It stopped
       once ss_cold had failed.
   * - T
     - `signoff sim signoff/helder.toml conversion --corner tt,ss_cold,ff_hot -j 3` and
       `signoff sim signoff/helder.toml row_history dark_pixel -j 2`, side by side, on commit
       c6294a2 with `.option chgtol=3e-14` added to the column deck, on 2026-12-24, with up to
       21 ngspice runs on the 8 cores.
   * - V
     - The full deck of the 0 V input at ss_cold, its drains fixed from a landing at
       chgtol = 1e-13, run by `ngspice -b` at each setting, the runs side by side on a loaded
       machine.

Residuals
---------

Run T against runs Q and W, which ran the same decks at the present setting and gave the same
codes. Each residual is in codes, against the ideal code of the input that the run sampled. Run
Q printed its codes and ideal codes but not its sampled inputs, so those are run W's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - W sampled input
     - Q and W code, ideal, residual
     - T sampled input
     - T code, ideal, residual
     - Difference
   * - tt
     - -0.54 V
     - -0.53978 V
     - 29, 52, -23
     - -0.53995 V
     - 29, 52, -23
     - 0
   * - tt
     - -0.27 V
     - -0.27001 V
     - 261, 282, -21
     - -0.27010 V
     - 261, 282, -21
     - 0
   * - tt
     - 0 V
     - -0.00017 V
     - 491, 512, -21
     - -0.00001 V
     - 491, 512, -21
     - 0
   * - tt
     - +0.27 V
     - +0.27003 V
     - 721, 743, -22
     - +0.26995 V
     - 721, 742, -21
     - +1
   * - tt
     - +0.54 V
     - +0.53961 V
     - 954, 972, -18
     - +0.53968 V
     - 954, 972, -18
     - 0
   * - ss_cold
     - -0.54 V
     - -0.53998 V
     - 30, 52, -22
     - -0.53990 V
     - 30, 52, -22
     - 0
   * - ss_cold
     - -0.27 V
     - -0.27002 V
     - 263, 282, -19
     - -0.27029 V
     - 263, 282, -19
     - 0
   * - ss_cold
     - 0 V
     - +0.00008 V
     - 494, 512, -18
     - -0.00022 V
     - 494, 512, -18
     - 0
   * - ss_cold
     - +0.27 V
     - +0.26980 V
     - 726, 742, -16
     - +0.26992 V
     - 726, 742, -16
     - 0
   * - ss_cold
     - +0.54 V
     - +0.53994 V
     - 959, 973, -14
     - +0.53969 V
     - 959, 972, -13
     - +1
   * - ff_hot
     - -0.54 V
     - -0.54005 V
     - 28, 52, -24
     - -0.53999 V
     - 28, 52, -24
     - 0
   * - ff_hot
     - -0.27 V
     - -0.26989 V
     - 257, 283, -26
     - none
     - stopped at all three attempts (8.859 us uncapped, 4.559 us at 9.7 ns, 8.660 us at
       8.3 ns)
     -
   * - ff_hot
     - 0 V
     - +0.00081 V
     - 487, 513, -26
     - none
     - ended with the bench after the -0.27 V input failed
     -
   * - ff_hot
     - +0.27 V
     - +0.27443 V
     - 719, 746, -27
     - +0.26991 V
     - 715, 742, -27
     - 0
   * - ff_hot
     - +0.54 V
     - +0.54000 V
     - 946, 973, -27
     - none
     - ended with the bench after the -0.27 V input failed
     -

In run T the fit gave 0.996 LSB and a gain of 1.0043 at tt, and 0.992 LSB and 1.0084 at ss_cold.
The row history at tt read residuals of -21, -22, -21 and -22 (first row, after an equal forced
row, after a rise, after a fall), a spread of 1 code as in run Q, and the dark pixel read 466
against 485 and 0 V read 475 against 496, a shift of 2 codes against run Q's 1.

Run U, at chgtol = 1e-13, moved the residuals of the -0.27 V and +0.27 V inputs at tt by -2 and
+2 codes from run Q's and stopped on five runs of four inputs at ss_cold, two of them again
after the 9.7 ns cap, so it gave no ss_cold figures (Design failures, Conversion stops at
chgtol 1e-13).

Cost and stops
--------------

In run V the 0 V deck at ss_cold took 916 s of CPU at the present setting and 626 s at
chgtol = 3e-14, with the same code, 494, and it stopped at 5.864 us after 128 s at
chgtol = 1e-13. Within run T, on a machine loaded to 21 runs, the conversions took 13922 s of CPU
with their landings and retries, the row history 3930 s and the dark pixel 2021 s. At the present
setting the conversions took 15800 s in run O and 21660 s in run W, on the same decks with the
same stops, so CPU times from loaded runs compare only within one run.

The looser setting stops more often. Run T stopped ten times on 6 of its 20 decks (the -0.27 V
input at ff_hot three times, the +0.54 V input at ff_hot and the -0.27 V input at tt twice).
Run W, the whole CI run at the present setting (Results, in the helder-column overview),
stopped seven times on 5 of its 15 conversion decks and never on the row history or the dark
pixel: at the start of a rising clock edge (3.750, 5.650 and 7.150 us) and at the falling edge
of the strobe (13.362 us at tt, 11.365 us at ss_cold, 6.460 and 11.460 us at ff_hot). Most stops of runs T and U fall
3.5 to 15.5 ns after a rising clock edge, and those from 8.5 ns on match the falling edge of
the quantizer strobe at each corner (about 9 ns after the edge at ff_hot, 11 ns at tt and 14 ns
at ss_cold), when the latch is reset while the decided state stays in its SR latch. No bridge
output changes during the counted cycles. ngspice records no node, because the device models
flag the non-convergence themselves, and a step cut down to 1e-20 s does not converge either.

Setting kept
------------

The column benches keep ngspice's default chgtol. chgtol = 3e-14 keeps every residual that it
gave within one code of run Q's and takes about a third off a run that does not stop, but with a
third stop on one input it cannot give every corner its figures, and the retries take back most
of what it saves. The stop at the strobe's falling edge is not mended, so the CPU budget stays
open.
