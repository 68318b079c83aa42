Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan and the specification added the cases R1 to R4. Each
row gives the failing case, its severity, the fix taken and the run or test that now covers it.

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
L1 to L7.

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
