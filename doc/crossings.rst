Crossings of the ranges
=======================

The locked corners pair slow transistors with low supply and cold, and fast transistors with high
supply and heat. The crossings below pair them the other way, and put typical transistors against
slow and fast passives. Each block's shortest bench ran once at each crossing with
`make crossings JOBS=2` (benches/crossings.toml adds the six corners to the sign-off
configuration) on the working tree of commit 0ac5b51 with the loaded phases_check and hold_settle
benches, which commit 4205176 holds unchanged, on 2026-12-24. The run took 11 minutes of wall time
and 29 minutes of CPU. Two benches ran at a time, and signoff sim ran the two runs of int1_step
(the crossing and the same crossing at -40 C) and of bias_start side by side, so up to four
ngspice processes ran at once.

det_charge and phases_check ran again at each crossing with `signoff sim benches/crossings.toml
BENCH --corner C -j 1` on 2026-12-24: phases_check on commit f8171f3 with its clock through the
clock gate, and det_charge on commit 096e33c with the detector's seven control drivers on the
detector's supply. Their rows below come from those runs.

phases_check loads each phase with the gates of the switches it drives in int1, int2 and the
quantizer, and hold_settle loads the holds with int1's samplers and the detector's copy switch.
int1_step takes int1 from its extracted layout (First integrator layout), and every other block
in every bench comes from its schematic.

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
     - 0.0089 mV
     - **0.152 mV**
     - 0.0007 mV
     - 0.0144 mV
     - 0.0112 mV
     - 0.0020 mV
   * - hold_settle, leakage (2 mV)
     - 0.005 mV
     - 0.087 mV
     - 0.103 mV
     - 0.211 mV
     - 0.017 mV
     - 0.020 mV
   * - int1_step, settle to 0.1 % (45 ns)
     - 11.06 ns
     - 18.11 ns
     - 7.35 ns
     - 13.08 ns
     - 11.13 ns
     - 11.64 ns
   * - int1_step, settle to 0.1 % with the crossing at -40 C (45 ns)
     - 11.06 ns
     - 18.57 ns
     - 7.35 ns
     - 10.37 ns
     - 11.27 ns
     - 10.52 ns
   * - int1_step, step size (0.19 to 0.23 V)
     - 0.205 V
     - 0.206 V
     - 0.205 V
     - 0.206 V
     - 0.205 V
     - 0.205 V
   * - int1_step, first integrator current (180 uA)
     - 88.5 uA
     - 106.2 uA
     - 130.5 uA
     - 157.0 uA
     - 104.3 uA
     - 128.8 uA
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
   * - int2_loop, tail current (3 to 50 uA), output common mode (0.45 to 0.65 V)
     - 8.08 uA, 0.544 V
     - 10.33 uA, 0.554 V
     - 11.95 uA, 0.548 V
     - 15.40 uA, 0.529 V
     - 9.76 uA, 0.549 V
     - 12.29 uA, 0.552 V
   * - quantizer_check, decisions at 1 mV, delay
     - right, 0.8 ns
     - right, 1.0 ns
     - right, 0.4 ns
     - right, 0.7 ns
     - right, 0.7 ns
     - right, 0.7 ns
   * - phases_check, non-overlap (1 to 2 ns)
     - 1.11 ns
     - 1.74 ns
     - **0.80 ns**
     - 1.15 ns
     - 1.22 ns
     - 1.09 ns
   * - phases_check, early phase lead (1 to 2 ns)
     - 1.13 ns
     - 1.63 ns
     - **0.81 ns**
     - 1.10 ns
     - 1.23 ns
     - 1.03 ns
   * - phases_check, strobe lag after phi2 (0.5 ns), every phase low while idle
     - 1.04 ns, yes
     - 1.61 ns, yes
     - 0.75 ns, yes
     - 1.07 ns, yes
     - 1.14 ns, yes
     - 1.01 ns, yes
   * - det_charge, charge a row with the detector's drivers (2 pC)
     - 1.11 pC
     - 1.05 pC
     - 1.36 pC
     - 1.65 pC
     - 1.17 pC
     - 1.25 pC
   * - det_charge, event and repeat flags, hold kick (0.5 mV)
     - both right, 0.0002 mV
     - both right, 0.031 mV
     - both right, 0.0027 mV
     - both right, 0.049 mV
     - both right, 0.0009 mV
     - both right, 0.0011 mV

Findings
--------

Three rows missed. At ff_cold_high the non-overlap and the early lead of the phase generator read
0.80 and 0.81 ns against 1 to 2 ns, and at ss_hot_low hold_settle read 0.152 mV against 0.12 mV. Every
other row met at every crossing.

The phase generator's non-overlap and early lead follow the supply more than the passives. With
the switch gates as loads they run from 0.80 ns at ff_cold_high to 1.73 ns (non-overlap) and
1.63 ns (early lead) at ss_hot_low, and the clock gate ahead of the generator moved none of them
by more than 0.01 ns. The non-overlap spread of 2.2 to 1 exceeds the 2 to 1 of the
window, so no resistor value fits both ends, and the delay must follow the supply less (a starved
stage fed from the bias, for example). The earlier run (commit a9a685c), with an ideal 200 fF on
each phase, read 0.93 ns at ff_cold_high and 2.08 ns at ss_hot_low. The miss is on the open list
together with the one at ff_hot (Design failures, Phase timing with the real gate loads).
Non-overlap stays positive at every crossing, so the switches never conduct together. The
quantizer strobe rises 0.75 ns after phi2 falls at ff_cold_high, the least of the six crossings.

The hold_settle miss at ss_hot_low is the reset hold's step from 0.18 to 0.57 V, with the
detector's copy switch closed in the last cycle of the window. A rerun of the same deck that
printed every window found hr 0.15 mV under the column and the copy 0.25 mV under hr when the copy
window closed, so the copy was still drawing charge from hr. The other windows there settled
within 0.07 mV. The miss comes with slow transistors at 1.08 V, like the one at ss_cold (Design
failures, Reset hold short after the detector copy), and ss_cold_high at 1.32 V read 0.0089 mV.

int1_step found no operating point at ff_cold_high in the earlier run. The powered-down
integrators leave nodes near vcm with almost no conductance at -40 C, Newton's method stopped on
node vcm, and the transient fallback stopped with a time step too small. The bench now starts its
transient from zero (`uic`), which needs no operating point, because the bias and the integrators
wake at 100 ns and the step is taken at 1000 ns, and it ran at every crossing here. The case stays
in CI as the row settle_ff_cold (the ff_hot corner at -40 C). The earlier run had int1 from its
schematic and settled in 6.59 to 11.12 ns.

In the earlier run four hold kicks of det_charge under 0.003 mV went unjudged, because the sign-off
command took so small a figure for a wrong unit. The bench now declares the figure as printed, and
every kick was judged here.
