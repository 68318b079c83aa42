Conversion over mismatch seeds
=============================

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

