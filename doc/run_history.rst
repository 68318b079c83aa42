Run history
===========

The column was signed off first on the schematics of every block, then with int1 drawn and
extracted, and last with the ideal transfer and the decimator taking the sharing that the drawn
column reads. Each run below is kept with the figures it gave, by the letter that the documents
cite. A row marked open was on the open list when the run was recorded. The current figure of
every row is under Results in the helder-column overview.

The column on schematics
------------------------

Figures come from the schematic's transistors, except in run F, where int1 is drawn and
extracted (First integrator layout) and the other blocks are still schematics. Run D is
`signoff run signoff/helder.toml` in a clean clone of commit ed55554 on 2026-12-22, the rehearsal
of CI. Run E is `signoff sim signoff/helder.toml BENCH --corner C` on the commit that landed the
block (det_charge and det_amp at 8dc5ce4, int1_step and int1_loop at 4898ce0, noise, powerdown
and int1_step at tt at f8377ba, phases_check at 5b12a57). Run F is `signoff run
signoff/int1.toml -j 2` for settle and `signoff sim signoff/helder.toml int1_loop --corner C` for
the loop rows, on the commit that drew int1. Run H is two runs of `signoff sim
signoff/helder.toml conversion --corner ss_cold` on commit c8d1c43, the first with -0.54, 0 and
+0.54 V and the second with -0.27 and +0.27 V set in CONVERSION_INPUTS, and its fit takes the five
inputs together.

At every corner all five inputs converted as the first row after power-down release and landed
within 1.5 mV of their nominal values. At tt and at ff_hot they decoded on the ideal incremental
transfer after the gain and offset fit, and at ss_cold within 2.06 LSB of it.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 14 6 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
     - State
   * - conversion_typ, five DC inputs
     - 2 LSB
     - 0.000 LSB
     -
     -
     - D
     - met
   * - conversion_corners
     - 4 LSB
     - 0.000 LSB
     - 2.057 LSB (H)
     - 0.000 LSB
     - D
     - met
   * - wake
     - 1000 ns
     - 900.2 ns
     - 901.4 ns (H)
     - 899.7 ns
     - D
     - met
   * - active_current
     - 600 uA
     - 193.0 uA
     -
     -
     - D
     - met
   * - settle, int1 full-scale step to 0.1 %
     - 45 ns
     - 14.4 ns
     - 19.6 ns
     - 14.6 ns
     - F
     - met in the column with the first floorplan; int1 alone on the floorplan with sampler rows
       under The column with int1 drawn
   * - trip_rise, mean +/- 3 sigma
     - 14 to 26 mV
     - 13.2 to 25.2 mV
     - 15.5 to 22.8 mV
     - 9.0 to 27.3 mV (28 samples)
     - D
     - open
   * - trip_fall, mean +/- 3 sigma
     - 14 to 26 mV
     - 11.4 to 26.0 mV
     - 9.9 to 28.0 mV
     - 11.0 to 29.0 mV (28 samples)
     - D
     - open
   * - detector_charge, worst of an event and a repeat row
     - 2 pC
     - 1.14 pC
     - 0.82 pC
     - 1.87 pC
     - D
     - met
   * - powerdown, 25 C, clock running
     - 200 nA
     - 7.0 nA
     -
     -
     - E
     - met
   * - powerdown at 105 C
     - reported
     - 147 nA
     -
     -
     - E
     - stretch
   * - int1_pm, int1_cm_pm
     - 60, 45 deg
     - 66.0, 96.2 deg
     - 67.6, 95.2 deg
     - 63.4, 99.2 deg
     - F
     - met
   * - int2_pm, int2_cm_pm
     - 60, 45 deg
     - 74.0, 109.9 deg
     - 78.8, 109.7 deg
     - 72.5, 111.2 deg
     - D
     - met
   * - detector_pm
     - 60 deg
     - 87.8 deg
     - 89.5 deg
     - 89.3 deg
     - D
     - met
   * - model_match
     - 2 LSB
     -
     -
     -
     -
     - open, no model yet
   * - logic rows
     -
     -
     -
     -
     -
     - open, not built yet
   * - noise, estimate
     - 250 uV
     - 230.8 uV
     - 189.2 uV
     - 267.6 uV
     - D
     - stretch, missed at ff_hot

The five codes at tt (run D) and at ss_cold (run H), against the ideal transfer of the input each
run sampled:

.. list-table::
   :header-rows: 1

   * - Nominal input
     - Sampled input, tt
     - Code, tt
     - Ideal code, tt
     - Sampled input, ss_cold
     - Code, ss_cold
     - Ideal code, ss_cold
   * - -0.54 V
     - -0.53994 V
     - 63
     - 53
     - -0.54005 V
     - 62
     - 53
   * - -0.27 V
     - -0.27191 V
     - 284
     - 279
     - -0.27021 V
     - 285
     - 281
   * - 0 V
     - -0.00153 V
     - 507
     - 509
     - -0.00016 V
     - 505
     - 510
   * - +0.27 V
     - +0.26993 V
     - 731
     - 739
     - +0.27001 V
     - 731
     - 739
   * - +0.54 V
     - +0.53896 V
     - 952
     - 966
     - +0.54006 V
     - 951
     - 967

The fitted gain is 0.972 at tt, 0.972 at ss_cold and 0.966 at ff_hot, so a code step is 1.21 mV
at the input.

With the bench of commit a527f86 (boosted pixel gates, clock from the settled supply, one landing
run) the +0.27 V input at tt sampled +0.26832 V and converted to 729 against an ideal 737, the
same distance from the ideal code as in run D.

Rows of the project's own:

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 14 6 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
     - State
   * - conversion_gain, fitted against the ideal transfer
     - 0.95 to 1.05
     - 0.972
     - 0.972 (H)
     - 0.966
     - D
     - met
   * - hold_droop_cm, over the 96 counted cycles
     - 10 mV
     - 0.53 mV
     - 0.58 mV (H)
     - 0.94 mV
     - D
     - met
   * - hold_droop_gain, decay against the model's
     - 0.97 to 1.03
     - 1.045
     - 1.048 (H)
     - 1.040
     - D
     - open
   * - detector_kick, auto-zero step on hr
     - 0.5 mV
     - 0.001 mV
     - 0.0001 mV
     - 0.065 mV
     - D
     - met
   * - row_spread, one input after each row history
     - 1 code
     - 2 codes (run K)
     -
     -
     - K
     - open
   * - trip_rise_hr, trip_fall_hr
     - 14 to 26 mV
     - 13.6 to 24.9, 11.3 to 27.3 mV
     - 15.6 to 31.7, 12.4 to 33.6 mV
     - 9.6 to 26.9, 10.3 to 30.0 mV
     - D
     - open
   * - trip_search, every sample turns back inside its range
     - 1
     - 30 of 30
     - 30 of 30
     - 28 of 30, two stop on a time step
     - D
     - open
   * - int1 DC gain
     - 60 dB
     - 62.1 dB
     - 64.7 dB
     - 56.4 dB
     - F
     - open
   * - int1 current
     - 180 uA at tt
     - 104.3 uA
     -
     -
     - F
     - met
   * - phase non-overlap, early phase
     - 1 to 2 ns
     - 1.36, 1.31 ns
     - 1.94, 1.84 ns
     - 1.07, 1.09 ns
     - D
     - met
   * - hold settling, hold leakage
     - 0.12 mV, 2 mV
     - 0.0002, 0.016 mV
     - 0.0001, 0.001 mV
     - 0.010, 0.25 mV
     - D
     - met

Blank cells are corners at which the row does not apply. Run D took 4615 s on 8 cores and 526
minutes of CPU (31533 s user), and ended in SIGNOFF FAIL only because its open list was written
after it started. Every item that failed was on the open list afterwards.

The column with int1 drawn
--------------------------

Run G is the whole `.ci/run` on a clean clone of commit 68fdfe2, with int1 on its first
floorplan. It read 2.435, 6.023 and 1.240 LSB at tt, ss_cold and ff_hot, a fitted gain of 0.806
to 0.830 and a wake of 1095.1 ns at ss_cold, from the 26 fF bottom plates.

Run J is `signoff sim signoff/helder.toml conversion --corner C` at tt, ss_cold and ff_hot, the
three started together on 8 cores at commit a172999, in which the column simulates the extracted
int1 of the floorplan with sampler rows (First integrator layout) and every other block on its
schematic, with the quantizer strobe starting after phi2 has fallen. The three took 46 minutes
and 283 minutes of CPU in all, with seven full runs that stopped on a time step and ran again
with a capped step. At every corner all five inputs converted as the first row after power-down
release and landed within 4.5 mV of their nominal values.

.. list-table::
   :header-rows: 1

   * - Nominal input
     - Code, tt
     - Ideal, tt
     - Code, ss_cold
     - Ideal, ss_cold
     - Code, ff_hot
     - Ideal, ff_hot
   * - -0.54 V
     - 48
     - 53
     - 48
     - 53
     - 46
     - 53
   * - -0.27 V
     - 269
     - 281
     - 271
     - 281
     - 266
     - 282
   * - 0 V
     - 489
     - 510
     - 493
     - 510
     - 486
     - 511
   * - +0.27 V
     - 710
     - 739
     - 714
     - 738
     - 708
     - 742
   * - +0.54 V
     - 932
     - 967
     - 938
     - 967
     - 925
     - 967

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 14 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - State
   * - conversion_typ, conversion_corners
     - 2 LSB at tt, 4 LSB
     - 0.000 LSB
     - 1.030 LSB
     - 1.042 LSB
     - met
   * - wake
     - 1000 ns
     - 900.3 ns
     - 901.4 ns
     - 899.7 ns
     - met
   * - active_current
     - 600 uA
     - 203.7 uA
     - 122.4 uA
     - 331.5 uA
     - met
   * - conversion_gain
     - 0.95 to 1.05
     - 0.967
     - 0.971
     - 0.960
     - met
   * - hold_droop_cm
     - 10 mV
     - 0.59 mV
     - 0.64 mV
     - 0.98 mV
     - met
   * - hold_droop_gain
     - 0.97 to 1.03
     - 1.131
     - 1.113
     - 1.157
     - open
   * - phases_strobe_lag, strobe after phi2
     - 0.5 ns
     - 1.15 ns
     - 1.61 ns
     - 0.91 ns
     - met

The strobe lag comes from `signoff sim signoff/helder.toml phases_check --corner C` on the same
commit. The bottom plates of the sampling capacitors carry about 6 fF a side, down from 26 fF on
the first floorplan, and the holds still decay 11 to 16 % faster than the ideal transfer's 47 fF
of sharing assumes (Design failures, Extracted bottom plates share with the holds).

Run I, the same command at commit a9850d6 with the strobe starting before phi2 had fallen, read
1.039, 10.475 and 0 LSB, with the 0 V input at ss_cold 12 codes off the line of the other four
(Design failures, Mid-scale code at ss_cold).

Run K is the whole `.ci/run` on a clean clone of commit eda4d4c with an empty HOME on
2026-12-23, in 5247 s. It gave the same conversion figures as run J, and ended in SIGNOFF PASS
for signoff/int1.toml and SIGNOFF OPEN for signoff/helder.toml, with every failed row on the open
list.

`signoff sim signoff/int1.toml int1_alone --corner C` at commit a9850d6 gave settle at 12.1 ns
(tt), 18.6 ns (ss_cold) and 11.2 ns (ff_hot) on int1 alone and extracted, with DRC clean, LVS
matched (126 devices and 24 ports) and the planted contact fault caught by LVS at commit 1cad83a
(`signoff run signoff/int1.toml --only drc,lvs,pex` and `--only faults`).

The column with the drawn sharing in the transfer
-------------------------------------------------

Run L is `signoff sim signoff/helder.toml conversion --corner tt` at commit 9ce6444, in which the
ideal transfer and the decimator first take the 53 fF of sharing. It gave the same tt figures as
run O.

Run O is the whole `.ci/run` on a clean clone of commit 52b6a76 with an empty HOME on 2026-12-23,
in which the column simulates the extracted int1 and the ideal transfer and the decimator take
the 53 fF of sharing that the extracted column's hold decay reads at tt (scale 117/256, offset
551). At every corner all five inputs converted as the first row after power-down release and
landed within 4.5 mV of their nominal values. Five full runs stopped on a time step and ran
again with a capped step, two of them twice. Run O ended in SIGNOFF PASS for signoff/int1.toml
and SIGNOFF OPEN for signoff/helder.toml, in 5031 s.

Run P is the whole `.ci/run` on a clean clone of commit 51561c5, whose split pixel decks served
every model set. It ended in SIGNOFF FAIL on the row history and dark_shift (Design failures,
Landing on mismatch seeds).

Run Q is the whole `.ci/run` on a clean clone of commit ec22c3b with an empty HOME on 2026-12-23,
after the bench's landing was mended for the mismatch models (Conversion over mismatch seeds).
On the nominal models its pixel and landing decks are those of run O, and it gave run O's
conversion figures below, with the same time-step stops, row_spread 1 code and dark_shift 1 code.
It ended in SIGNOFF PASS for signoff/int1.toml and SIGNOFF OPEN for signoff/helder.toml in
6342 s, with `make mismatch` running beside it at the lowest priority.

.. list-table::
   :header-rows: 1

   * - Nominal input
     - Code, tt
     - Ideal, tt
     - Code, ss_cold
     - Ideal, ss_cold
     - Code, ff_hot
     - Ideal, ff_hot
   * - -0.54 V
     - 29
     - 52
     - 30
     - 52
     - 28
     - 52
   * - -0.27 V
     - 261
     - 282
     - 263
     - 282
     - 257
     - 283
   * - 0 V
     - 491
     - 512
     - 494
     - 512
     - 487
     - 513
   * - +0.27 V
     - 721
     - 743
     - 726
     - 742
     - 719
     - 746
   * - +0.54 V
     - 954
     - 972
     - 959
     - 973
     - 946
     - 973

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 14 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - State
   * - conversion_typ, conversion_corners
     - 2 LSB at tt, 4 LSB
     - 0.998 LSB
     - 0.992 LSB
     - 1.004 LSB
     - met
   * - wake
     - 1000 ns
     - 900.3 ns
     - 901.4 ns
     - 899.7 ns
     - met
   * - active_current
     - 600 uA
     - 203.7 uA
     - 122.4 uA
     - 331.5 uA
     - met
   * - conversion_gain
     - 0.95 to 1.05
     - 1.002
     - 1.008
     - 0.996
     - met
   * - hold_droop_cm
     - 10 mV
     - 0.59 mV
     - 0.64 mV
     - 0.98 mV
     - met
   * - hold_droop_gain
     - 0.97 to 1.03
     - 0.975
     - 0.955
     - 1.027
     - open at ss_cold
   * - row_spread, one input after each row history
     - 1 code
     - 1 code
     -
     -
     - met
   * - dark_shift, dark pixel against 0 V
     - 2 codes
     - 1 code
     -
     -
     - met

The decay of the holds' difference differs by about 3 % between inputs at one corner and follows
the capacitor corner, so no single figure of sharing puts every input at every corner within 3 %
of the transfer. The decimator takes the tt figure.

In run O the dark pixel (bench dark_pixel) sampled -0.032 V about 0.832 V and converted to 465
against an ideal 485, and 0 V about 0.544 V sampled -0.019 V and converted to 475 against 496. In
the row history the +0.27 V input read 21 or 22 codes under the ideal code of the input that each
row sampled, as the first row after power-up, after an equal forced row and after each opposite
full scale. The same figures came from `signoff sim` of row_history and dark_pixel at tt on
commit 416edd6. Every other row of the specification and of the project's own met at its corners
in run O, except those on the open list (the trip rows, int1_gain at ff_hot, hold_droop_gain at
ss_cold, model_match and the logic rows). powerdown read 6.63 nA and the phase generator's strobe
lag 0.91 ns at ff_hot, its least.

Budgets
-------

The plan allows 10 minutes of one core for one conversion run (one row, one input), and 40
minutes on 8 cores and 200 minutes of CPU for the whole signoff run.

.. list-table:: One conversion run
   :header-rows: 1
   :widths: 24 76

   * - Run or commit
     - CPU
   * - c8d1c43
     - +0.27 V at tt: 808 s (pixel decks 5 s, two landing runs 51 and 49 s, full run 703 s).
       0 V at ss_cold: 939 s (full run 810 s).
   * - a527f86
     - +0.27 V at tt: 884 s (pixel decks 5 s, one landing run 46 s, full run 833 s), on a
       machine loaded to 21 runs on 8 cores.
   * - I
     - The full runs that reached their end took 945 to 1094 s at each corner, with 15 to 17
       runs on 8 cores, and each landing run 48 to 71 s.
   * - J
     - 596 to 832 s.

.. list-table:: Whole signoff run
   :header-rows: 1
   :widths: 10 30 60

   * - Run
     - Wall time
     - CPU
   * - D
     - 4615 s (77 minutes) on 8 cores
     - 526 minutes (31533 s user)
   * - K
     - 5247 s (87 minutes) on 8 cores
     - The conversions took 16066 s and the row history 4476 s as the bench prints them, and
       det_trip's 90 samples at about 140 s each add about 210 minutes, so the whole run takes
       over 550 minutes. The deck benches print no CPU time, so the total was not measured.
   * - O
     - 5031 s (84 minutes) on 8 cores
     - The conversions took 15800 s, the row history 4224 s and the dark-pixel rows 1412 s as
       the benches print them (357 minutes), and det_trip's 90 samples about 210 minutes more,
       so over 560 minutes in all. The total was not measured.
   * - P
     - 5084 s on 8 cores, with `make mismatch` beside it at the lowest priority
     - The conversions took 14882 s, the row history 4361 s and the dark-pixel rows 1717 s as
       the benches print them.
   * - Q
     - 6342 s (106 minutes) on 8 cores, with `make mismatch` beside it at the lowest priority
     - not recorded

At tt the landing deck of +0.27 V took 8.7 s of CPU to the end of the supply ramp, 19.1 s to the
row's start and 41.5 s to the first converting cycle, so the input setting is under a tenth of a
conversion and the full run's 105 clocked cycles are the rest. No looser tolerance kept the
sampled input or ran through (Design failures).
