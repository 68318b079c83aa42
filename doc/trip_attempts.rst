Trip spread attempts
====================

The rows trip_rise and trip_fall hold the trip point to 14 to 26 mV as mean plus and minus three
sigma over 30 fixed-seed mismatch samples. The first cut misses them at tt. Each attempt below
was run with the kit's mismatch models and fixed seeds (seed N for sample N), through
`signoff sim signoff/helder.toml det_trip --corner tt` or the same header written by hand, on
the detector as committed in 773552f with the changes that each row names. The whole run A, listed under
Results in the helder-column overview, then measured sigma 2.5 mV (rise) and 2.2 mV (fall) at tt, 1.9 and 2.3 mV at
ss_cold and 3.3 and 3.0 mV at ff_hot, with 18 of 90 samples stopped by a time step too small.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Change
     - Result at tt
     - Decision
   * - 1
     - First cut: gain-of-four inverter stages, StrongARM latches with 2 um by 1 um input pairs
       and 1 um by 0.5 um cross-coupled pairs.
     - 23 samples: rise mean 18.89 mV, sigma 2.27 mV (12.1 to 25.7 mV); fall mean 19.20 mV,
       sigma 2.36 mV (12.1 to 26.3 mV).
     - kept, row missed
   * - 2
     - Cross-coupled pairs 2 um by 1 um, on a latch-only bench of 12 seeds.
     - latch offset sigma rose from 4.5 mV to 5.7 mV, about 1.25 mV to 1.6 mV at the input.
     - rejected
   * - 3
     - Latch input pairs 4 um by 1 um in both latches, cross-coupled pairs 2 um by 1 um
       (latch-only sigma 3.7 mV), in det_trip.
     - 6 of 8 samples finished: rise mean 20.7 mV, sigma about 1.55 mV; fall 12.5 to 15.5 mV,
       often at the search floor, because the larger latch load slows the 160 mV settle of
       the stage. Two samples stopped with a time step too small.
     - rejected

A breakdown at tt puts the output offset after the auto-zero at about 0.86 mV and the latch at
about 1.25 mV referred to the input, which leaves about 1.5 mV not yet attributed. The next step
is offset storage ahead of the latch or a preamplifier, within the 2 pC a row that the
specification allows.

Search
------

From the detector with its own copy of hr onwards, det_trip runs four binary searches in one
transient, a rising and a falling change on hs and the same on hr. Each search starts at 20 mV and
takes six trials in steps of 8 mV down to 0.25 mV, so it reaches 20 plus and minus 15.75 mV. A
search that never turns back ends on its limit and sets search_ok to 0, which fails the sample in
the row trip_search. The deck converts two rows before the 15 repeat rows, because the first row
after the start also settles the detector's copy of hr, and it holds the time step to 10 ns, since
the default step sequence stopped with a time step too small in the trial rows.


Run time of the search
~~~~~~~~~~~~~~~~~~~~~~

One sample of det_trip costs 136 s of one core at tt, 134 s at ss_cold and 142 s at ff_hot on the
nominal sample (`/usr/bin/time signoff sim signoff/helder.toml det_trip --corner X --samples 0`,
user time, committed deck). That is more than twice the 60 s that a sample may take. The settings
below were tried on the nominal sample at tt, by hand with the signoff header, and none is
adopted, so the deck is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Change
     - CPU at tt
     - Result
   * - Step cap 1 us (`tran 10n 241u 0 1u`), through signoff sim
     - 107 s
     - Same figures at tt (19.25, 18.75, 19.25, 18.75 mV, drift -0.39 mV). At ss_cold it stopped
       with a time step too small at node vcm, 157.3 us, on the den_r edge of a repeat row.
   * - Step cap 1 us and reltol 1e-3
     - 68 s
     - rise_mv 14.74 mV and flags on the repeat rows (repeat_ok 0).
   * - Step cap 1 us and trtol 20
     - 91 s
     - rise_mv 18.75, fall_hr_mv 19.75 mV, one and two steps of 0.5 mV off.
   * - Step cap 1 us and trtol 50
     - 72 s
     - Flags on the repeat rows.
   * - Step cap 1 us and KLU
     - 116 s
     - rise_mv 18.75, fall_hr_mv 19.25 mV, drift -0.37 mV.
   * - Step cap 1 us and trapezoidal integration
     - 78 s to the stop
     - Time step too small at node vcm, 234.4 us.
   * - Step cap 1 us, drivers replaced by 100 Ohm
     - 30 s to the stop
     - Time step too small at node vcm, 208.9 us, on the den_s edge of a trial row. With KLU it
       ran to the end in 67 s, fall_mv 18.25 mV.

With the 1 us cap the run takes 28,787 accepted and 10,403 rejected time points, and 93 % of the
time goes to device evaluation. Every row takes about 690 accepted points in its first 1.3 us,
in ten groups of edges, and one driver edge alone takes about 40, most of them steps of 10 to
20 ps inside the 1 ns input ramp. The 24 trial rows take 58 % of the points, the 17 rows before
them 41 %, and the idle parts of the repeat rows under 2 %. Slower (2 ns) or faster (0.1 ns)
source edges did not reduce the points of a row. The cost therefore follows the number of rows
and of edges in them, about 2.5 s a row, and 41 rows need about 100 s at the kit's tolerances.

The figures move by a search step of 0.5 mV under any change of solver or tolerance, so a faster
deck must be compared with this one sample by sample. Every stop seen named vcm with a step of
1.25e-18 s on the first step after a detector enable edge, and KLU removed the one that was run
again with it, which suggests that the stops come from Sparse with the 100 pF reference nodes rather than from the
circuit. The 10 ns cap avoids them at a cost of about 30 s a sample.
