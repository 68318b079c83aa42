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
   * - 4
     - Stage gain of eight: cf halved to 10.3 fF (xc14, xc24 2.56 um square), so the output
       and latch offsets reach the input divided by about twice as much. Screened on seeds 1 to
       6 at tt with the signoff header by hand, on det_trip with its 15 repeat rows left out
       (about 75 s a sample), against attempt 1 on the same deck and seeds.
     - Rise sigma 0.88 mV against 1.66 mV, fall sigma 2.15 mV against 3.33 mV. The fall mean fell
       from 18.5 to 17.2 mV, and the fall on hr read up to 3.5 mV above the fall on hs.
     - base of attempts 5 and 6, not adopted (see below)
   * - 5
     - Attempt 4 with the amplifier current doubled (xm33, xm53 16 um by 1 um), to settle the
       160 mV differential step of cycle 11 before the fall strobe. Same screen. Charge through
       `signoff sim signoff/helder.toml det_charge det_amp --corner ff_hot,tt`.
     - Rise sigma 1.02 mV, fall sigma 1.60 mV, means 18.7 and 20.2 mV. The doubled current alone
       moved the falls of seeds 1, 4 and 5 up by 2 to 4 mV. q_pc 1.54 pC at tt and 2.50 pC at
       ff_hot, where each amplifier takes 0.81 pC a row.
     - rejected, detector charge over 2 pC
   * - 6
     - Attempt 4 with the latch input pairs at 1 um by 1 um (xm71, xm72, xm91, xm92), which
       halves the load that the threshold steps must settle at no cost in charge. Same screen.
     - Rise sigma 0.82 mV, fall sigma 2.22 mV, means 18.5 and 19.2 mV. Seed 1 stopped with a time
       step too small under the 10 ns step cap and ran to the end under a 5 ns cap.
     - run over 30 samples (attempt 7), not adopted (see below)
   * - 7
     - Attempt 6 through `signoff sim signoff/helder.toml det_trip --corner tt --samples 30 -j 2`
       on the committed deck (10 ns cap). det_charge and det_amp through `signoff sim
       signoff/helder.toml det_charge det_amp --corner tt,ss_cold,ff_hot -j 2`.
     - Samples 24 and 25 stopped with a time step too small (74.05 and 134.15 us, on sr and sf
       edges of repeat rows). Over the other 28, rise 18.95 mV, sigma 1.09 mV (15.7 to 22.2 mV),
       fall 19.30 mV, sigma 1.50 mV (14.8 to 23.8 mV), rise on hr 18.89 mV, sigma 0.99 mV (15.9 to
       21.9 mV), fall on hr 19.93 mV, sigma 1.63 mV (15.0 to 24.8 mV). 142 s of one core a sample.
       q_pc 1.11, 0.80 and 1.83 pC at tt, ss_cold and ff_hot, kick_hr_mv at most 0.065 mV, pm_deg
       93.1 to 95.5 deg, flag_event and flag_repeat 1 at each corner.
     - not adopted (see below)
   * - 8
     - Attempt 6 through `signoff sim signoff/helder.toml det_trip --corner ff_hot --samples 30 -j 2`.
     - Every sample ran to the end. Over 30 samples, rise 20.92 mV, sigma 2.14 mV (14.5 to
       27.3 mV), fall 17.72 mV, sigma 1.87 mV (12.1 to 23.3 mV), rise on hr 21.07 mV, sigma
       1.90 mV (15.4 to 26.8 mV), fall on hr 17.87 mV, sigma 2.03 mV (11.8 to 24.0 mV). The held
       difference at the rise strobe drifts by -28.9 to -11.7 mV at the outputs over the 15 repeat
       rows, against about 3 mV for attempt 1 (seeds 8 and 21), so the searches at rows 16 to 39 read the rise high
       and the fall low. 149 s of one core a sample.
     - rows missed at ff_hot, where the drift is the next cause to find; not adopted (see below)

Attempts 4 to 8 raise the stage gain to eight, while the specification names a gain-of-four
stage in the detector, and at ff_hot they drift further over the repeat rows than the first cut.
The detector therefore stays at attempt 1, and the figures of the open list are those of the
first cut in the whole run D. A change of the stage gain needs the design review that the
specification asks for on any change of the architecture.

A breakdown at tt put the output offset after the auto-zero at about 0.86 mV and the latch at
about 1.25 mV referred to the input, which left about 1.5 mV not attributed. The screens of
attempts 4 to 6 place much of the rest in the fall decision. Seed 1 reads 13.75 mV for the fall
against 19.25 mV for the rise, and it reads 16.75 mV with the mismatch of the fall latch turned off
(mm_ok=0 on xm89 to xm100), 17.75 mV with the amplifier current doubled and 18.75 mV with no
mismatch in the detector at all. The fall latch strobes 50 ns after thp opens and thn closes, a
differential step of 160 mV at the outputs, and 50 ns after the rise latch resets, so its
decision depends on how far each output has settled. The kit draws its mismatch in instance
order. mm_ok=0 on xm1 alone, a weak pull-up, moved the held difference at the fall strobe by
3 mV, so the switch appears to leave out a draw and give every later instance another value.
Only the last devices of the netlist can be switched off this way, which is why the fall latch,
and not the amplifiers, was tried.

Search
------

From the detector with its own copy of hr onwards, det_trip runs four binary searches in one
transient, a rising and a falling change on hs and the same on hr. Each search starts at 20 mV and
takes six trials in steps of 8 mV down to 0.25 mV, so it reaches 20 plus and minus 15.75 mV. A
search that never turns back ends on its limit and sets search_ok to 0, which fails the sample in
the row trip_search. The deck converts two rows before the 15 repeat rows, because the first row
after the start also settles the detector's copy of hr, and it caps the time step at 5 ns, since
under the 10 ns print step, ngspice's default cap, five of the 90 samples stopped with a time step
too small on strobe edges of the trial rows (Design failures, Trip search stops at control edges).


Run time of the search
~~~~~~~~~~~~~~~~~~~~~~

One sample of det_trip cost 136 s of one core at tt, 134 s at ss_cold and 142 s at ff_hot on the
nominal sample under the 10 ns cap (`/usr/bin/time signoff sim signoff/helder.toml det_trip
--corner X --samples 0`, user time). The plan allows 60 s. The settings below were tried first on
the nominal sample at tt, by hand with the signoff header.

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

The later trials below ran on mismatch samples (seed N), by hand with the signoff header, on the
detector of attempt 1. Each compares the same seeds with the deck under the 10 ns cap, whose
figures are 19.75, 13.25, 19.75 and 13.25 mV for seed 1 and 18.75, 17.25, 18.75 and 17.25 mV for
seed 2 (rise, fall, rise on hr, fall on hr).

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Change
     - CPU a sample
     - Result
   * - 15 repeat rows left out, the search right after the two converting rows
     - 72 s at tt
     - 19.25, 13.75, 19.25, 13.75 mV (seed 1) and 18.25, 17.75, 18.25, 17.25 mV (seed 2). Every
       rise and fall moves one step toward the other, the drift of 15 rows.
   * - The 15 repeat rows replaced by 180 us with the detector off
     - 76 s at tt
     - 18.75, 13.75, 18.75, 14.25 mV (seed 1), further off than leaving the rows out.
   * - KLU, 10 ns cap
     - 171 s at tt
     - 19.75, 13.25, 19.25, 13.75 mV (seed 1). ff_hot seed 8 still stopped at 62.15 us.
   * - KLU, 100 ns cap
     - 107 s at tt
     - tt seed 1 stopped at 233.8 us. ff_hot seed 8 ran to the end in 123 s.
   * - gmin 1e-11, abstol 1e-11 or itl4 100, 10 ns cap
     - 25 to 30 s to the stop
     - ff_hot seed 8 stopped at 62.1503 us each time, as with the committed settings.
   * - 5 ns cap
     - 179 s at ff_hot
     - ff_hot seed 21, which had stopped at 206 us, ran to the end (20.75, 20.25, 20.25,
       20.75 mV), and ff_hot seed 8 ran past its stop to 75 us, where that trial ended. With the
       detector of attempt 6, tt seed 4 then stopped at 207.55 us, 0.5 ns into the sr edge of
       the first trial row. Not adopted.
   * - Exponent of the search step held at 0 or more before the first trial
     - 26 s to the stop
     - ff_hot seed 8 stopped at 62.1503 us as before.

A profile of the committed deck at tt (seed 1, the two converting rows and one trial of each
search, 31 us, `rusage all`) took 7,114 accepted and 1,551 rejected time points, 29,079 Newton
iterations and 92 % of its time in device evaluation. A trial row took about 780 points, 40 to
80 in each of its ten groups of edges and 5 in each idle half cycle. A 12 us row took about
1,870 under the 10 ns cap, about 1,050 of them in its idle part.

The held difference at the rise strobe of each repeat row (outs minus outr, seed 1) drifts by
0.10 mV a row at tt and 0.20 mV a row at ff_hot, evenly from the first repeat row to the
fifteenth, so the state is not settled and no warm-up row can be left out. Replacing the rows by
idle time of the same length moves the figures further, so the drift comes from the rows'
switching as well as from leakage. A search that started before the drift of 15 rows would take
its first decisions on a state with less drift than the fifteenth repeat row, and a large drift
could then pass falsely. The rows therefore stay, and with them about 41 rows of 2.3 to 3 s each.

Every stop ends at a state that no change of gmin, abstol, itl4 or solver moved. ff_hot seed 8
stops 0.3 ns into the 1 ns input ramp of the sf driver, before sf itself moves, with every node
inside the rails, and the tt stop of attempt 6 sits on the sr edge. The other stops in the
tables fall on enable edges. With vcm defined last in the deck the same stop names node rise, so the node in the
message is only the first one in the matrix that fails to converge. A different step sequence
from the start (the 5 ns cap) went through the three stops tried and stopped elsewhere, so the
deck kept its 10 ns cap until the detector of commit 096e33c, on which the 5 ns cap ran all 90
samples to their ends (run Z2, in the README's Runs). det_trip still takes about three times the
60 s that the plan gives a sample, and the whole CI more than its 200 minutes of CPU.
