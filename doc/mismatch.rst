Conversion over mismatch seeds
==============================

`make mismatch` converts the five bench inputs at tt on the nominal models and then on the kit's
mismatch models with seeds 1 to 5, each input as the first row after power-down release, through
a stretch row of its own configuration (benches/mismatch.toml). It runs outside CI, because one
seed costs five conversions.

Run M1
------

Run M1 is `make mismatch JOBS=3` at the lowest scheduling priority, on commit 26f14bb (the
conversion bench with boosted pixel gates, int1 on its schematic with wire loads), from 00:31 to
01:44 on 2026-12-23, while other work loaded the machine. No seed gave a code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Result
   * - nominal
     - All five inputs converted: codes 63, 284, 507, 731 and 952 against ideal codes 53, 279,
       509, 739 and 966, gain 0.9728, 0.000 LSB after the fit. hold_gain_ratio 1.044.
   * - 1
     - The 0 V input stopped on a time step at 6.350 us and ran again with the step capped.
       The -0.54 V input's full run was then ended by a signal (exit -9) at 01:29, the minute
       at which another run on the machine was stopped by name, so the seed gave no code.
   * - 2
     - The +0.27 V and +0.54 V inputs stopped on a time step (8.050 and 7.050 us) and ran again
       capped. The -0.27 V input landed at -0.2616 V on the column, 8.4 mV off, and failed the
       5 mV landing check.
   * - 3
     - Ended by a signal during its first landing run at 01:29, as seed 1.
   * - 4
     - The 0 V input's landing run stopped on a time step at its start, twice, and the seed was
       ended by a signal at 01:30, as seed 1.
   * - 5
     - The 0 V input stopped on a time step at 6.350 us and ran again capped. The -0.54 V input
       landed at -0.5329 V, 7.1 mV off, and failed the landing check.

Findings
--------

The landing check failed on two of five seeds. The bench corrects the pixel drains once from the
column level of a landing run and repeats the landing only after a correction of more than
40 mV. With mismatch, one correction of less than 40 mV left 7 to 8 mV, so the landing must repeat
until it lies within 5 mV. Three seeds were lost to signals from outside the bench and must run
again. The set is on the open list until all five seeds convert.

Run M2
------

Run M2 is `make mismatch JOBS=2` at the lowest scheduling priority, on commit 416edd6 (int1
extracted, the ideal transfer with 53 fF of sharing, the landing repeated up to three times until
it lies within 5 mV), from 12:59 to 15:04 on 2026-12-23, beside run O. No seed gave a code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Result
   * - nominal
     - All five inputs converted: codes 29, 261, 491, 721 and 954 against ideal codes 52, 282,
       512, 743 and 972, gain 1.0022, 0.998 LSB after the fit, hold_gain_ratio 0.9752.
   * - 1
     - The 0 V input landed at +0.0056 V after three landing runs and failed the 5 mV check. Its
       column levels stood 78 to 85 mV under their targets in the first landing run and rose by
       15 to 26 mV with each correction. The +0.27 V input's levels fell to 0.3 and 1.3 mV after
       one correction.
   * - 2
     - The +0.54 V input landed at +1.0798 V after its levels jumped from 0.374 to 1.299 V and
       back in the landing runs. The 0 V input's column stood at 0.3 and 1.3 mV in every
       landing run.
   * - 3
     - The first landing run of the 0 V input stopped with a time step too small at its initial
       time point, after singular-matrix warnings in the phase generator's resistors.
   * - 4
     - As seed 3.
   * - 5
     - The +0.27 V input landed at -0.0010 V with both levels near 0 V, and the -0.27 V input's
       levels fell from 0.118 and 0.297 V to 0.3 mV and 11 mV over three landing runs.

The landing corrects the drains of the column deck's pixel with the levels and slopes read on
other pixel instances in the pixel deck. With the kit's mismatch models every instance draws its
own deviations, which probably explains the first landing runs lying 60 to 90 mV off (12 to 37 mV
on the nominal models) and the slopes not matching the column's pixel. This was not checked by a
separate run. The set stays on the open list.


Run M3
------

Run M3 is `make mismatch JOBS=2` from 15:37 to 16:33 on 2026-12-23, alone on the machine. It
started on commit 7c08bac, whose pixel decks run one deck a drain shift, alike in their instances,
so that each slope is read on one pixel. The bench's source was changed in the checkout while the
run went on: seeds 4 and 5 started at 16:17 with the landing of commit 082644b (the column's own
secant after a landing that misses), the nominal models and seeds 1 to 3 with that of 7c08bac.
The two differ only where a landing still misses after a correction; on seed 4 none did (its
column levels lay within 5 mV after the first correction), so its result is what either gives.
The residuals are those of the fit of measure/fit.py
on each seed's printed inputs and codes.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes (ideal 52, 282, 512, 742 or 743, 972)
     - Residuals, LSB
     - Gain, offset
     - inl_lsb
   * - nominal
     - 28, 261, 491, 722, 953
     - -1, 0, 0, 0, +1
     - 1.0021, -25.0 mV
     - 0.998
   * - 1
     - 3, 234, 465, 696, 928
     - 0, 0, 0, 0, +1
     - 1.0032, -55.7 mV
     - 0.997
   * - 2
     - none: the 0 V input landed at -0.1425 V
     -
     -
     -
   * - 3
     - 41, 273, 503, 733, 964
     - -1, 0, 0, 0, 0
     - 1.0009, -11.2 mV
     - 0.999
   * - 4
     - 27, 259, 489, 719, 951
     - 0, +1, 0, -1, 0
     - 1.0040, -27.2 mV
     - 0.996
   * - 5
     - none: the pixel deck set the 0 V input's diode drain to -38 V
     -
     -
     -

Each input was sampled within 1 mV of its nominal value (-540.1 to +539.6 mV). The levels of the
pixel decks explain both failures. On seed 2 the signal level's slope against the diode drain
read -0.46 to +1.27 between the five inputs of one deck pass, against 0.6 to 0.8 on the nominal
models, and the column deck's landing then moved the diode drain the wrong way (to 3.5 V). The
three decks of a pass share their instances, so these slopes are not two pixels apart any more;
the signal level moves by a few millivolts between decks that take different step sequences, and
with a 10 mV shift that noise is as large as the slope. On seed 5 such a slope of 0.10 threw the
0 V input's diode drain from 1.64 to 3.52 V, where the level no longer moves with it, and the
second pass to -38 V.

Commit 51561c5 shifts each drain by 50 mV for a slope and limits a correction to 0.5 V; commit
ec22c3b keeps the decks a shift and the 50 mV for the mismatch models alone (Design failures,
Landing on mismatch seeds). Run
again by hand on the pixel decks and landing runs alone (no conversion), the nominal models and
seed 5 landed all five inputs within 5 mV in two landing runs, and on seed 2 the 0 V input's first
landing run stopped on a time step during the supply ramp (0.43 us), a stop that the bench's
stepped retries meet; its pixel decks gave slopes of 0.56 to 0.91 and sane drains.

The offsets spread from -11 to -56 mV over four seeds about the nominal -25 mV, about
20 LSB each way: a column's offset is a fixed-pattern error of tens of codes, which the
specification leaves to the gain and offset fit. Seed 1 put the -0.54 V input at code 3, so an
offset about 4 mV further down would clip the bottom of the bench's range.

Run M4
------

Run M4 is `make mismatch JOBS=2` at the lowest scheduling priority on a clean clone of commit
51561c5, from 16:37 on 2026-12-23, beside runs P and Q. Its mismatch seeds take the landing that
commit ec22c3b keeps for the mismatch models; its nominal point took the split decks that
ec22c3b no longer uses there. At 20:05, when this record was written, it had not ended. Seed 1
had converted: codes 2, 235, 465, 696 and 928 against ideal codes 52, 282, 513, 742 and 973,
residuals 0, +1, 0, 0 and 0 LSB, gain 1.0053, offset -55.6 mV, inl_lsb 0.995. On seeds 2 and 3
all five inputs had landed within 5 mV after their first correction (seed 2's 0 V input after a
landing run that stopped at 0.428 us and ran again capped) and their full runs were still going;
seeds 4 and 5 and the nominal point had given no codes yet. The run was ended with the work
session that started it, before any further seed converted, and its output was not kept, so seed
1 above is all it gave.

The set stays on the open list. It runs again once int1 is redrawn in common centroid with
mirrored halves, because the offset that spreads from -11 to -56 mV over these seeds is a
property of the present drawn int1 (design review, finding E2), and a set on the present layout
would be replaced by that run.
