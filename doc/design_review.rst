Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan and the specification added the cases R1 to R4, the
review of the landed column the cases L1 to L7, the review of the corners and layout landings
the cases E1 to E9, and later readings of the column the cases F1 onward. Each row gives the failing case, its severity, the fix taken and the run or
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - pd_n at cycle 6 and the first counted cycle at 16 put the wake over 1 us, and the SC CMFB got
       no clock before counting started.
     - high
     - Counting starts 9 cycles after pd_n, and the phases run from pd_n with the integrators in
       reset, so the CMFB settles during the wake.
     - conversion (wake_ns, read as L4 below gives it)
   * - D2
     - A resistor-biased differential detector kept on for several cycles cost 3 to 10 pC a row.
     - high
     - Current-starved inverter amplifiers with their own clock-gated source, each side on for
       at most three cycles a row, both clock edges used.
     - det_charge (q_pc on an event row and on a repeat row)
   * - D3
     - Powering the differencer while the holds float pulled charge from them, so an identical row
       tripped.
     - high
     - Each side is powered in the last cycle of its hold's sampling window, and a powered-down
       side floats with no clamp.
     - det_charge (flag_repeat), conversion (every input after an opposite full-scale row)
   * - D4
     - After a conversion the holds sit far from the new row, and a transmission gate near vcm is
       off at ss_cold.
     - high
     - Four-cycle sampling windows through bootstrapped NMOS switches, at least 20 uA in the
       pixel's column source.
     - hold_settle (settle_err_mv), conversion at ss_cold
   * - D5
     - An off transmission gate across a hold leaks 20 to 50 nA at ff_hot.
     - high
     - Every switch on a hold is a bootstrapped NMOS with its gate at 0 V when off.
     - hold_settle (leak_mv), conversion at ff_hot
   * - D6
     - The auto-zero switch leaked up to 25 mV a row at ff_hot while the trip search ran just after
       the auto-zero.
     - high
     - A T-switch whose off terminals sit above its gate, and the trip search runs after 15
       repeat rows.
     - det_trip (30 samples at every corner)
   * - D7
     - The first loop coefficients drove int1 to 0.69 V differential and clipped at 1.08 V.
     - high
     - c1 = 0.15, c2 = 0.5, b2 = 0.3 with a plain second-order count: int1 peaks at 0.45 V and
       int2 at 0.37 V differential over the full scale.
     - tests/test_loop.py (peak swings, ideal quantization), conversion_corners at ss_cold
   * - D8
     - In the integrating phase the loop decks had no DC path, so a dead operating point read as
       a stable amplifier.
     - high
     - Every loop deck has an explicit DC path and prints its tail current and output common mode
       as guarded rows, and the transient fallback is turned off.
     - int1_loop, int2_loop and det_amp with their guard rows
   * - D9
     - Five conversions in series per corner and many trip bisections put CI over two hours.
     - high
     - The conversion bench runs its five inputs side by side, a trip sample is one transient with
       a bounded scan, and faults aim at short benches.
     - the CI time recorded under Budgets in the helder-column overview
   * - D10
     - The count of the second-order cascade spans more than 1024 codes over full scale.
     - medium
     - The decimator scales its count by 117/256, subtracts 551 and clamps, so that the ideal loop
       with the drawn column's hold sharing maps -0.6 V to 0.6 V onto 1 to 1023.
     - tests/test_loop.py (transfer ends, LSB, sequencer constants), conversion
   * - D11
     - Four ordered detector events in cycle 5 cannot come from one clock edge a cycle.
     - medium
     - The sequencer steps on the rising edge and strobes on the falling edge.
     - det_trip, conversion
   * - R1
     - The repeat limit counts rows, so a long pause between row strobes lets the held reference
       drift past the threshold while no repeat has been counted.
     - high
     - The sequencer also counts clock cycles since the last auto-zero and converts the next row
       once 1800 have passed. A row that follows a stopped clock must be forced, since a stopped
       counter cannot see the pause.
     - tb/sequencer_rows_tb.sv, run by tests/test_sequencer.py (a row 1832 cycles after the
       auto-zero converts, one 1632 cycles after it repeats)
   * - R2
     - Every judged code followed a power-down of only 1.5 us, with the CMFB capacitors still
       charged, so a wake from a long power-down was never judged.
     - medium
     - The conversion bench starts from a discharged circuit on a 1 us supply ramp and judges its
       first row, so every judged code wakes from the fully leaked state.
     - conversion (five inputs, each the first row after power-down release)
   * - R3
     - The auto-zero after a large change pulls charge from a floating hold, so a code depends on
       the row before it, and a fit over inputs that always follow an opposite full-scale row
       hides most of it.
     - high
     - shs stays closed until the auto-zero ends, so hs is driven, and the r side of the detector
       works on its own copy of hr (see L2).
     - det_charge (kick_hr_mv), row_history (spread_codes)
   * - R4
     - A dark pixel (hr = hs = 0.85 V) pushes common-mode charge into int1's inputs every cycle
       when the sampling capacitors return to vcm, and no bench applied that state.
     - high
     - In phi2 the two Cs1 bottom plates are joined to each other, so a common-mode input
       injects no charge.
     - row_history at tt converts a dark pixel (both levels at 0.85 V) and 0 V about 0.55 V, each
       as a first row, and the own row dark_shift compares their codes

The landed column was then read block by block and its conversion rerun, which gave the cases
L1 to L7. The corners and layout landings were read later as netlists, extraction and results,
with added conversions at tt on inputs the bench does not use and on one deck under several
simulator settings, which gave the cases E1 to E9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - int1's bootstrapped input samplers lifted their boost capacitors' bottom plates from 0 V
       to the hold in every phi1, so each cycle took 13 to 17 fC from a floating hold, the hold
       common mode fell 3.3 mV a cycle and the low hold reached 0 V.
     - high
     - The input samplers are transmission gates with no bootstrap, so nothing but the sampling
       capacitors' own sharing takes charge from the holds.
     - hold_settle (hold_cm_droop_mv, hold_gain_ratio at every corner), conversion_gain
   * - L2
     - The detector's auto-zero moved the floating reset hold by 5 mV after a full-scale change,
       and by an unknown amount in the first row after power-up, so a code depended on the row
       before it.
     - high
     - The r side of the detector samples hr onto a 1.6 pF copy of its own in cycle 3, while the
       column still drives hr, and works on that copy, so the auto-zero never touches hr.
     - det_charge (kick_hr_mv after a rise, a fall and power-up), row_history (one input as the
       first row, after an equal forced row and after each opposite full scale)
   * - L3
     - det_trip moved hs only, searched 20 +/- 7.5 mV, let samples end on a limit, and 18 of 90
       samples stopped. The spread misses its rows.
     - high
     - det_trip searches on hr and on hs over 20 +/- 15.75 mV, fails a sample that ends on a
       limit, and caps its step so every sample runs. A gain-of-eight stage with lighter latch
       inputs cut the tt spread to 1.0 to 1.6 mV but drifted at ff_hot and departs from the
       specification's gain-of-four stage, so it was not adopted (Trip spread attempts, 4 to 8).
     - trip_rise, trip_fall, trip_rise_hr, trip_fall_hr, trip_search (30 samples at every
       corner), listed in signoff/pending while the spread misses
   * - L4
     - wake_ns was read to the first counted phi1, which the sequencer fixes, so it could not
       fail.
     - medium
     - wake_ns is the later of the first counted phi1 and the cycle from which both bias lines and
       both OTA tail currents stay within 1 % of their values at the end of the conversion. The
       drawn int1's tail fingers are found in its extracted netlist by their nets.
     - conversion (wake_ns), tests/test_waves.py (settled_from)
   * - L5
     - Two-row conversions cost 25 to 30 minutes of one core each, and a whole CI 60 to 100
       minutes.
     - high
     - Each input is judged on one converting row from power-down release. The row-history cases
       run in their own bench at tt. Looser tolerances were tried and rejected (Design failures,
       Looser tolerances for speed).
     - the CPU time of one conversion and of the whole run, under Budgets in the helder-column
       overview
   * - L6
     - The phase clock passed through a dac_bridge in every cycle, and the conversions stopped on
       bridge edges.
     - high
     - The phase generator gates the analog clock with run in a NAND, and the sequencer changes
       run only while clk is low. The input bridges use a 1 ns delay, and a deck that still stops
       on a time step runs once more with its step capped (Design failures).
     - phases_check, powerdown (with the clock running), every conversion at every corner
   * - L7
     - The inputs landed at -0.456 to +0.475 V, and the codes rose 727 codes a volt against 853
       for the ideal transfer.
     - medium
     - The bench sets each input in the row's own timing and checks it lies within 5 mV of its
       nominal value, and prints the fitted gain against the ideal transfer.
     - conversion (input landing, gain as conversion_gain, 0.95 to 1.05)
   * - E1
     - The drawn int1 couples ck about 0.8 fF onto the floating top plate tn and almost nothing
       onto tp, so every cycle leaves about 0.8 fC more on the n side and the loop turns it into
       the offset of about -25 mV that every conversion shows. Inputs from -0.600 to about
       -0.575 V all read code 0 and no code above about 1005 is reached, which the fit over the
       five bench inputs hides.
     - high
     - Not built yet. int1 will be redrawn in common centroid with its p and n halves mirrored,
       so every clock and switched net couples equally onto tp and tn, and a row of the
       project's own will hold the conversion's fitted offset within 3 mV at every corner.
     - the offset row of the conversion at every corner and the tp and tn coupling in the
       extraction of int1, once built
   * - E2
     - Over the mismatch seeds the conversion's offset spreads from -11 to -56 mV (runs M3 and
       M4), far more than int1's input pair explains, so a column loses up to 56 mV of its range
       and carries a fixed-pattern error of about 20 codes each way. The source was not traced.
     - high
     - Not built yet. The source will be traced with the mismatch seeds on short benches (int1
       alone, the samplers, the holds) and mended in int1 redrawn in common centroid with
       mirrored halves, and the conversion over mismatch seeds runs again on it.
     - `make mismatch` on the redrawn int1, recorded in Conversion over mismatch seeds, once
       run
   * - E3
     - The code of one conversion deck moved by several codes with the step sequence, and the
       cause was not known, so every residual carried an uncertainty of unknown origin.
     - medium
     - The failure note (Design failures, Code moved by the step sequence) gives the cause: the
       sampled input moves with the step sequence, while the code less the ideal code of the
       sampled input stays within one code. Each code is judged against the input that its own
       run sampled.
     - the recorded comparison of two simulator settings in Simulator setting of the column
       benches
   * - E4
     - The trip rows judge the detector on a stand-in hold (an NMOS switch and a capacitor) and
       not on the holds block. Near 0.55 V at ss_cold the detector's copy switch of hr leaves
       about a third of a change unsettled on its 1.6 pF copy, which fits the reset-hold trips
       reading about 4 mV high there, and the fall is strobed before the stage has settled.
     - high
     - Not built yet. det_trip will judge the detector on the holds block in the column's own
       row sequence (E9), with the copy of hr and the fall decision settled in their windows at
       ss_cold, before a further trip attempt with offset storage if the spread still misses.
     - trip_rise, trip_fall, trip_rise_hr and trip_fall_hr at every corner on that bench, once
       built
   * - E5
     - int1's capacitors are single units in mirrored rows, so a linear gradient separates Cs1
       from Cs2 and Ci1 from Ci2 where the specification asks for common centroid. The paired
       sensitive nets differ by 3 to 7 fF in the extraction (vgp and vgn 18.6 and 25.5 fF, d1
       and d2 38.7 and 45.7 fF, tp and tn 25.0 and 21.9 fF).
     - high
     - Not built yet. Each capacitor will be split into units placed in common centroid with
       dummies, and the p and n routing mirrored (E1), so each pair of nets lies within 1 fF in
       the extraction.
     - DRC, LVS and settle of the redrawn int1 in its own configuration, and the extraction
       balance in First integrator layout, once drawn
   * - E6
     - Two benches did not load a block with its next stage. phases_check loaded every phase
       with a fixed capacitor in place of the switch gates it drives, and hold_settle loaded the
       holds with neither int1's samplers nor the detector's copy switch.
     - medium
     - phases_check loads each phase with the gates of the switches it drives in int1, int2 and
       the quantizer, and hold_settle loads the holds with int1's samplers and the detector's
       copy switch. With these loads the non-overlap and early lead read 0.92 and 0.93 ns at
       ff_hot and the hold error 1.37 mV at ss_cold, so those rows are open until the phase
       delay and the copy switch are redesigned (Design failures, Phase timing with the real
       gate loads, and Reset hold short after the detector copy).
     - phases_check and hold_settle at every corner
   * - E7
     - The crossings ran before the quantizer strobe moved after phi2, so phases_strobe_lag was
       never run at the crossings, among them ff_cold_high, where the phase generator is
       fastest.
     - low
     - `make crossings` ran again on the present phase generator with the loaded benches.
       phases_strobe_lag reads 0.75 ns at its least, at ff_cold_high, against its 0.5 ns.
     - Crossings of the ranges
   * - E8
     - The whole CI run stayed far over the plan's time and CPU budgets and came close to CI's
       hard limit, with the model, the logic flow and two planted faults still to be added.
       Nearly all of a conversion's time goes into device evaluation at the steps crowded after
       each clock edge, and det_trip's time into its switching edges.
     - high
     - Not met yet. chgtol = 3e-14 kept every residual it gave within one code of the present
       setting and took about a third off a run, but stopped ten times on 6 of 20 decks, most
       at the falling edge of the quantizer strobe, and one input three times, so the column
       benches keep the present setting (Simulator setting of the column benches). det_trip's
       trip points move by up to 1 mV with the truncation setting, because its strobes sample
       a stage still settling, so it keeps its setting and about 140 s a sample (Design
       failures, Trip points follow the truncation setting). The whole CI run took 7202 s
       and 806 minutes of CPU in run W, whose last 35 minutes were the row history and the
       dark pixel alone; their decks now run inside the conversion bench.
     - the CI wall and CPU time under Budgets in the helder-column overview, and cpu-budget on
       signoff/pending until the whole run meets the plan's 40 minutes on 8 cores and 200
       minutes of CPU
   * - E9
     - In a sequence of four rows on the column at ff_hot, a change of 28.2 mV from the stored
       reference repeated, beyond the 26 mV edge of the trip window, and the repeated code stood
       24 codes from the row's own. The rise trip reads near 31 mV there, against about 20 mV in
       det_trip on its stand-in holds, while every decision was right at tt and ss_cold.
     - high
     - Not built yet. The trip point will be judged in the column's own row sequence, the
       first row after power-up and then rows on the holds block at a pixel's levels, and the
       cause of the high rise trip at ff_hot found and mended.
     - the trip rows at every corner on that bench, and a row-sequence case at
       ff_hot in which a 28 mV change converts, once built
   * - F1
     - The phase clock's driver toggled in power-down (417 nA at tt) and the detector's drivers
       leaked 3.2 pC a row at ff_hot, unjudged.
     - high
     - Clock gated ahead of its driver, lean detector drivers, detector amplifiers a tenth narrower.
     - powerdown, det_charge
   * - F2
     - After power-up the detector's discharged copy pulled the first row's reset hold 19 to
       32 mV low, so the next row was judged against it.
     - medium
     - The first row after reset copies hr a cycle early. The copy still lags at ss_cold.
     - first_rows
   * - F3
     - The documents named no reference level or least row length, nor the input range's lost
       ends.
     - low
     - Ports, row timing and the lost range ends in the overview.
     - the overview
   * - F4
     - The documents gave no column current, while the first rows after power-up hold their
       reset level only as far as the column current brings the line back.
     - low
     - The benches' column load in Simulation settings and its bearing on the first rows' figures.
     - the overview
