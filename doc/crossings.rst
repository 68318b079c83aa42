Crossings of the ranges
=======================

The locked corners pair slow transistors with low supply and cold, and fast transistors with high
supply and heat. The crossings below pair them the other way, and put typical transistors against
slow and fast passives. Each block's shortest bench ran once at each crossing with
`make crossings` (benches/crossings.toml adds the six corners to the sign-off configuration), on
the schematic of commit a9a685c, one bench at a time on one core, 24 minutes in all.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - tt_passives_slow
     - tt
     - 1.2 V
     - 25 C
     - wcs
   * - tt_passives_fast
     - tt
     - 1.2 V
     - 25 C
     - bcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure (row limit)
     - ss_cold_high
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - tt_passives_slow
     - tt_passives_fast
   * - bias_start, reference after 1 us and 1 ms ramps (1 uA)
     - 7.19 uA
     - 10.33 uA
     - 10.08 uA
     - 14.65 uA
     - 8.89 uA
     - 11.54 uA
   * - hold_settle, settling error (0.12 mV)
     - 0.0001 mV
     - 0.0004 mV
     - 0.0003 mV
     - 0.0099 mV
     - 0.0002 mV
     - 0.0002 mV
   * - hold_settle, leakage (2 mV)
     - 0.005 mV
     - 0.002 mV
     - 0.098 mV
     - 0.071 mV
     - 0.015 mV
     - 0.018 mV
   * - int1_step, settle to 0.1 % (45 ns)
     - 8.90 ns
     - 11.12 ns
     - no operating point (see below), 6.59 ns after the fix
     - 7.40 ns
     - 8.06 ns
     - 7.03 ns
   * - int1_step, first integrator current (180 uA)
     - 79.9 uA
     - 99.8 uA
     - see below
     - 150.6 uA
     - 96.8 uA
     - 119.3 uA
   * - int2_loop, DC gain (40 dB), gain-bandwidth (50 MHz)
     - 59.6 dB, 95.9 MHz
     - 56.0 dB, 80.0 MHz
     - 58.2 dB, 149.1 MHz
     - 52.7 dB, 125.3 MHz
     - 58.1 dB, 92.6 MHz
     - 57.4 dB, 129.2 MHz
   * - int2_loop, phase margins (60 deg, common mode 45 deg)
     - 77.3, 111.5 deg
     - 72.3, 110.4 deg
     - 75.5, 108.8 deg
     - 71.1, 109.5 deg
     - 75.5, 111.1 deg
     - 72.4, 108.6 deg
   * - quantizer_check, decisions at 1 mV, delay
     - right, 0.8 ns
     - right, 1.0 ns
     - right, 0.4 ns
     - right, 0.7 ns
     - right, 0.7 ns
     - right, 0.7 ns
   * - phases_check, non-overlap (1 to 2 ns)
     - 1.31 ns
     - **2.08 ns**
     - **0.93 ns**
     - 1.37 ns
     - 1.42 ns
     - 1.30 ns
   * - phases_check, early phase lead (1 to 2 ns)
     - 1.31 ns
     - 1.94 ns
     - **0.94 ns**
     - 1.31 ns
     - 1.41 ns
     - 1.23 ns
   * - det_charge, charge a row (2 pC)
     - 1.03 pC
     - 0.98 pC
     - 1.29 pC
     - 1.59 pC
     - 1.10 pC
     - 1.19 pC
   * - det_charge, event and repeat flags, hold kick (0.5 mV)
     - both right, 0.0002 mV
     - both right, 0.031 mV
     - both right, 0.0027 mV
     - both right, 0.049 mV
     - both right, 0.0009 mV
     - both right, 0.0011 mV

Findings
--------

The int1_step bench found no operating point at ff_cold_high. The powered-down integrators leave
nodes near vcm with almost no conductance at -40 C, Newton's method stopped on node vcm, and the
transient fallback stopped with a time step too small. The bench now starts its transient from
zero (`uic`), which needs no operating point, because the bias and the integrators wake at 100 ns
and the step is taken at 1000 ns. The same deck then settled in 6.59 ns at ff_cold_high. The case
stays in CI as the row settle_ff_cold (the ff_hot corner at -40 C).

The phase generator's non-overlap and early lead follow the supply more than the passives. They
reach 0.93 ns and 0.94 ns at ff_cold_high and 2.08 ns at ss_hot_low, outside the 1 to 2 ns that
the rows of the project's own allow. The spread of 2.2 to 1 exceeds the 2 to 1 of the window, so
no resistor value fits both ends, and the delay must follow the supply less (a starved stage fed
from the bias, for example). The miss is on the open list. Non-overlap stays positive at every
crossing, so the switches never conduct together.

det_charge printed its hold kick in mV as designed. Four runs that read under 0.003 mV were not
judged by the sign-off command, which took so small a figure for a wrong unit; the bench now
declares the figure as printed.
