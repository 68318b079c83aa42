# helder-column

helder-column is a column-parallel incremental second-order delta-sigma ADC for a machine-vision
image sensor in IHP SG13G2. It converts the correlated double sample of one column to 10 bits in
96 cycles of a 10 MHz clock. A vertical-gradient event detector compares each row's sample with the
sample of the last converted row, and on rows that repeat within the threshold the bias and the
modulator stay powered down and the column raises its repeat flag.

```
            shr/shs                   det_en_r/s thp thn az sr sf
 col --1k-->[holds]--hr,hs--+---------->[detector]--rise,fall--+
 (pixel SF)   4 pF  4 pF    |                                  v
                            v                             [sequencer]--code[9:0] valid repeat
         vrefp vrefn --> [int1]-->[int2]-->[quantizer]--q-->  (d_cosim)
                            ^  CIFB DAC <---------------+         |
              [phases]------+-- p1 p1e p2 p2e strobe              |
              [bias] <-- pd_n -------------------------------------+
```

Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, one subcircuit a file
in blocks/, and is designed for 1.08 V to 1.32 V over -40 C to 105 C. The sequencer (rtl/) is
synthesisable SystemVerilog that runs inside ngspice through d_cosim with a Verilator library.
blocks/column.spice joins the blocks, the sequencer and the transistor drivers of every control.

## Ports

The column subcircuit is `column` in blocks/column.spice. The reference levels set the full scale
and the detector's threshold: the decimator's scale of 117/256 and offset of 551 assume vrefp and
vrefn 0.8 V apart, and the detector trips at a quarter of vth less vcm. Other levels give
another transfer and another trip point. Every conversion and detector bench of the project drives
the levels below, each from a source through 100 Ohm with 100 pF, as a bank of columns shares them.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block and driver |
| col | input | 0.25 to 0.85 V | column line from the pixel's source follower, through 1 kOhm in the benches, with the column load of Simulation settings |
| clk | input | 10 MHz, 0 to vdd | conversion and row clock |
| rst_n | input | logic | reset, low active, after which the first row converts |
| row | input | logic pulse | starts a row; rows at least 120 cycles apart |
| force | input | logic | converts the row whatever the detector decides |
| vcm | reference | 0.55 V | hold and bottom-plate common mode, OTA output common mode |
| vcmi | reference | 0.30 V | OTA input common mode |
| vrefp, vrefn | reference | 0.95 V, 0.15 V | feedback DAC, 0.8 V apart |
| vth | reference | vcm + 80 mV (0.63 V) | detector threshold step, 20 mV at the input |
| code0 to code9 | output | logic | code of the last converted row, held until the next |
| valid | output | logic pulse | a new code, at cycle 117 of a converted row |
| repeat | output | logic | the row repeated the last converted row within the threshold |

## Row timing

A row must last at least 120 clock cycles (12 us at 10 MHz). The sequencer counts 120 cycles from
the row pulse and stores the code at cycle 117. A row pulse that comes earlier cuts the count
short, and valid still rises with a code taken from fewer samples, which no flag marks.

| Cycles | Action |
|---|---|
| 0 to 3 | reset sample (shr closed); the detector copies hr in cycle 3, and on the first row after reset in cycle 2 |
| 4 and 5 | the pixel's transfer |
| 6 to the middle of 12 | signal sample (shs closed) |
| 10 and 11 | threshold steps and the rise and fall decisions of the detector |
| 12 | decision: convert, or stay powered down and raise repeat |
| 21 to 116 | 96 counted cycles of a converted row |
| 117 | code stored, valid |

## Results

Every row of signoff/helder.toml and signoff/int1.toml is listed below at the three corners with
its latest recorded figure, the netlist that gave it (every block on its schematic, or int1
extracted) and the run that made it (Runs, below). A row marked open is on signoff/pending with
its reason. Blank cells are corners at which the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run | State |
|---|---|---|---|---|---|---|---|
| conversion_typ | max 2 LSB | 0.997 LSB |  |  | int1 extracted | Z3 | met |
| conversion_corners | max 4 LSB | 0.997 LSB | 0.992 LSB | 0.000 LSB | int1 extracted | Z3 | met |
| wake | max 1000 ns | 900.1 ns | 901.1 ns | 899.4 ns | int1 extracted | Z3 | met |
| active_current | max 600 uA | 203.5 uA |  |  | int1 extracted | Z3 | met |
| model_match | max 2 LSB | not run | not run | not run | | | open: the real-number model is not built yet |
| settle | max 45 ns | 12.0 ns | 18.6 ns | 11.3 ns | int1 extracted | Z3 | met |
| bias_start | min 1 uA | 10.06 uA | 6.04 uA | 16.50 uA | schematic | Z3 | met |
| trip_rise | 14 to 26 mV | 13.5 to 25.2 mV | 14.4 to 23.5 mV | 8.7 to 27.1 mV | schematic | Z2, Z3 | open: the spread needs offset storage or a preamplifier (Trip spread attempts) |
| trip_fall | 14 to 26 mV | 9.9 to 22.5 mV | 6.3 to 24.9 mV | 13.1 to 25.2 mV | schematic | Z2, Z3 | open: as trip_rise |
| detector_charge | max 2 pC | 1.20 pC | 0.88 pC | 1.94 pC | schematic | Z3 | met |
| powerdown | max 200 nA | 7.34 nA |  |  | int1 extracted | Z3 | met |
| powerdown_hot | reported | 164.6 nA at 105 C |  |  | int1 extracted | Z3 | stretch |
| int1_pm | min 60 deg | 66.1 deg | 68.6 deg | 63.5 deg | int1 extracted | Z3 | met |
| int1_cm_pm | min 45 deg | 96.7 deg | 95.7 deg | 99.6 deg | int1 extracted | Z3 | met |
| int2_pm | min 60 deg | 74.0 deg | 78.8 deg | 72.5 deg | schematic | Z3 | met |
| int2_cm_pm | min 45 deg | 109.9 deg | 109.7 deg | 111.2 deg | schematic | Z3 | met |
| detector_pm | min 60 deg | 87.6 deg | 89.1 deg | 89.2 deg | schematic | Z3 | met |
| logic_bench | max 0 | not run | | | | | open: the sequencer's self-checking bench is not built yet |
| logic_reset | max 0 | not run | | | | | open: the sequencer's reset test is not built yet |
| flow_violations | max 0 | not run | | | | | open: the sequencer's flow is not built yet |
| flow_setup | min 0 ns | not run | | | | | open: the sequencer's flow is not built yet |
| flow_hold | min 0 ns | not run | | | | | open: the sequencer's flow is not built yet |
| resolution | min 10 bits | not run | not run | not run | | | stretch, open: needs the model |
| noise | max 250 uV | 232.1 uV | 193.7 uV | 267.3 uV | int1 extracted | Z3 | stretch, open at ff_hot: the estimate is over 250 uV |
| int1_gain | min 60 dB | 62.1 dB | 64.7 dB | 56.4 dB | int1 extracted | Z3 | open at ff_hot: the bias gives 1.7 times the current there and squeezes the cascode headroom |
| int1_gbw_typ | min 100 MHz | 151.6 MHz |  |  | int1 extracted | Z3 | met |
| int1_gbw | min 80 MHz | 151.6 MHz | 111.9 MHz | 195.1 MHz | int1 extracted | Z3 | met |
| int1_supply_guard | 30 to 300 uA | 109.2 uA | 62.0 uA | 184.7 uA | int1 extracted | Z3 | met |
| int1_cm_guard | 0.45 to 0.65 V | 0.559 V | 0.555 V | 0.534 V | int1 extracted | Z3 | met |
| int2_gain | min 40 dB | 57.8 dB | 60.5 dB | 52.2 dB | schematic | Z3 | met |
| int2_gbw | min 50 MHz | 108.5 MHz | 79.4 MHz | 139.8 MHz | schematic | Z3 | met |
| int2_tail_guard | 3 to 50 uA | 10.9 uA | 6.0 uA | 18.5 uA | schematic | Z3 | met |
| int2_cm_guard | 0.45 to 0.65 V | 0.551 V | 0.544 V | 0.528 V | schematic | Z3 | met |
| settle_ff_cold | max 45 ns |  |  | 7.35 ns at -40 C | int1 extracted | Z3 | met |
| int1_step_size | 0.19 to 0.23 V | 0.205 V | 0.206 V | 0.205 V | int1 extracted | Z3 | met |
| int1_current | max 180 uA | 115.2 uA |  |  | int1 extracted | Z3 | met |
| conversion_flags | min 5 | 5 | 5 | 5 | int1 extracted | Z3 | met |
| conversion_gain | 0.95 to 1.05 | 1.003 | 1.008 | 0.995 | int1 extracted | Z3 | met |
| row_spread | max 1 code | 0 codes |  |  | int1 extracted | Z3 | met |
| dark_shift | -2 to 2 codes | 3 codes |  |  | int1 extracted | Z3 | open: the drawn int1's unbalanced halves; the schematic int1 reads 0 codes (Design failures, Dark pixel shift on the drawn int1) |
| first_row_cds | max 4.68 mV | 2.47 mV | 4.16 mV | 2.76 mV | schematic | Z3 | met |
| first_row_decision | min 1 | 0 | 0 | 1 | schematic | Z3 | open at tt and ss_cold: the detector's copy of hr ends 15 and 67 mV under the hold after power-up (Design failures, Reset hold pulled by the detector's copy after power-up) |
| hold_settle | max 0.12 mV | 0.0049 mV | 1.37 mV | 0.011 mV | schematic | Z3 | open at ss_cold: the detector's copy of hr still draws on the hold when its window closes (Design failures, Reset hold short after the detector copy) |
| hold_leak | max 2 mV | 0.018 mV | 0.0013 mV | 0.43 mV | schematic | Z3 | met |
| hold_droop_cm | max 10 mV | 0.59 mV | 0.64 mV | 0.98 mV | int1 extracted | Z3 | met |
| hold_droop_gain | 0.97 to 1.03 | 0.975 | 0.955 | 1.027 | int1 extracted | Z3 | open at ss_cold: the decay follows the input and the capacitor corner by about 3 %, so no one figure of sharing fits them all (Design failures, Extracted bottom plates share with the holds) |
| bias_wake | max 700 ns | 185.3 ns | 151.0 ns | 165.3 ns | schematic | Z3 | met |
| quantizer_decision | min 1 | 1 | 1 | 1 | schematic | Z3 | met |
| phases_nonoverlap | 1 to 2 ns | 1.15 ns | 1.63 ns | 0.92 ns | schematic | Z3 | open at ff_hot: with the real gate loads the delay is short (Design failures, Phase timing with the real gate loads) |
| phases_early | 1 to 2 ns | 1.13 ns | 1.54 ns | 0.93 ns | schematic | Z3 | open at ff_hot: as phases_nonoverlap |
| phases_strobe_lag | min 0.5 ns | 1.07 ns | 1.51 ns | 0.85 ns | schematic | Z3 | met |
| phases_idle | min 1 | 1 | 1 | 1 | schematic | Z3 | met |
| detector_event | min 1 | 1 | 1 | 1 | schematic | Z3 | met |
| detector_repeat | min 1 | 1 | 1 | 1 | schematic | Z3 | met |
| detector_kick | max 0.5 mV | 0.0009 mV | 0.0001 mV | 0.065 mV | schematic | Z3 | met |
| trip_rise_hr | 14 to 26 mV | 13.6 to 25.1 mV | 14.3 to 34.4 mV | 9.1 to 26.7 mV | schematic | Z2, Z3 | open: as trip_rise, and at ss_cold the reset-hold trials read about 5 mV high |
| trip_fall_hr | 14 to 26 mV | 10.0 to 23.4 mV | 9.4 to 30.0 mV | 13.1 to 26.1 mV | schematic | Z2, Z3 | open: as trip_rise_hr |
| trip_search | min 1, 30 samples | 30 of 30 | 30 of 30 | 30 of 30 | schematic | Z2, Z3 | met |
| settle (signoff/int1.toml) | max 45 ns | 12.1 ns | 18.6 ns | 11.2 ns | int1 extracted alone | Z3 | met |

detector_charge is the supply charge of one 120-cycle row, the larger of an event row and a repeat
row, neither of them the first after power-up, drawn by the detector and the seven drivers of its
controls (det_en_r, det_en_s, az, thp, thn, sr and sf). The holds and their two drivers, which
every column needs, are not in it. powerdown and powerdown_hot cover the bias, the phase generator
with its clock gate, int1, int2, the quantizer and the drivers of pd_n, run and rst, with the
column clock running at 10 MHz through 200 Ohm with 1 ns edges.
first_row_cds compares the double sample held on the first row after power-up, and on a second
row from the same reset drain, with that of the same pixel on holds alone, and first_row_decision
asks the second row to repeat after a 5 mV change and to convert after a 40 mV fall.
Their figures hold for the column current of the benches' column load (Simulation settings).
With a weaker column current, the load fed from a diode of the same device at the bias block's
reference current (10.06 uA at tt and 16.50 uA at ff_hot, bias_start in run Z3), decks outside
the project's benches, not kept, held the first row's reset level low after power-up, and the
second row decided wrong at ff_hot as well: it repeated after a 40 mV fall.

The trip rows give the mean plus and minus 3 sigma over 30 mismatch samples, each of which ran
to its end in runs Z2 and Z3, which gave the same figures. The rows quantizer_decision,
phases_idle, detector_event, detector_repeat and conversion_flags count passes. Run Z3 ended in
SIGNOFF OPEN for signoff/helder.toml and in SIGNOFF PASS for signoff/int1.toml,
which also runs DRC, LVS and extraction of the drawn int1 and its planted contact fault. Earlier
runs and their figures are in Run history, in doc/.

The five inputs in run Z3 each converted as the first row after power-down release and sampled
within 0.2 mV of its nominal value. Each code is given against
the ideal code of the input that its own run sampled.

| Nominal input | Code, tt | Ideal, tt | Code, ss_cold | Ideal, ss_cold | Code, ff_hot | Ideal, ff_hot |
|---|---|---|---|---|---|---|
| -0.54 V | 28 | 52 | 30 | 52 | 28 | 52 |
| -0.27 V | 260 | 283 | 263 | 282 | 257 | 283 |
| 0 V | 490 | 512 | 494 | 512 | 486 | 512 |
| +0.27 V | 721 | 743 | 726 | 743 | 715 | 742 |
| +0.54 V | 953 | 973 | 960 | 973 | 945 | 973 |

Every code sits 13 to 28 codes under its ideal code, the offset that int1's drawn clock coupling
puts on the input (Design review, E1). The ends of the range are lost to it. Measured at tt on
commit 1b68700 in that review, inputs from -0.600 V to about -0.575 V all read code 0, and
+0.600 V reads 1005, so codes above about 1005 are not reached. The range stays on the open list
until the offset is mended.

The open list also holds items that are not rows: the real-number model and its sweep, the
sequencer's bench, reset test and flow, two planted faults still to be built, the phase
generator and the holds at crossings of the ranges (Crossings of the ranges), the det_trip
sample time and the CPU budget (Budgets, below), the conversion over mismatch seeds
(Conversion over mismatch seeds), and the ends of the input range lost to int1's offset.

### Runs

| Run | Command | Commit | Date | Wall time |
|---|---|---|---|---|
| D | `signoff run signoff/helder.toml` in a clean clone, the rehearsal of CI | ed55554 | 2026-12-22 | 4615 s on 8 cores |
| O | the whole `.ci/run` on a clean clone with an empty HOME | 52b6a76 | 2026-12-23 | 5031 s on 8 cores |
| Q | the whole `.ci/run` on a clean clone with an empty HOME, with `make mismatch` beside it at the lowest priority | ec22c3b | 2026-12-23 | 6342 s on 8 cores |
| W | the whole `.ci/run` on a clean clone with an empty HOME, the row history and dark pixel as benches of their own | 97f8d8b | 2026-12-24 | 7202 s on 8 cores, 806 minutes of CPU |
| Y | `signoff sim signoff/helder.toml BENCH --corner C` at each corner, powerdown at f8171f3, det_charge and first_rows at fbc12b6 | f8171f3, fbc12b6 | 2026-12-24 | under a minute a run |
| X | the whole `.ci/run` on a clean clone with an empty HOME | 390acbc | 2026-12-25 | 5000 s on 8 cores, 653 minutes of CPU |
| Z | the project's CI | 48e1c36 | 2026-12-25 | 5015 s |
| Z1 | the dark_pixel bench's two decks at tt on signoff's header and netlist (and once more ended at 8 us with the holds saved), again with int1's schematic in place of its extraction, and again with the sequencer built to copy hr in cycle 3 on the first row too | 48e1c36 | 2026-12-25 | about 1070, 1690 and 1960 s of CPU a deck, the last two on a loaded machine |
| Z2 | det_trip's 90 samples with the step capped at 5 ns, as the deck now has it: signoff's deck of tt sample 14 with each corner's models, supply, temperature and seed put in, each in its own folder under `ngspice -b` | 48e1c36 | 2026-12-25 | 163 to 202 s of CPU a sample, 261 minutes in all |
| Z3 | the whole `.ci/run` on a clean clone with an empty HOME | 4d7f43c | 2026-12-25 | 4960 s on 8 cores, 608 minutes of CPU |
| Z4 | the whole `.ci/run` on a clean clone with an empty HOME; SIGNOFF PASS for signoff/int1.toml and SIGNOFF OPEN for signoff/helder.toml, with run Z3's open rows | e85031a | 2026-12-25 | 5866 s on 8 cores, 768 minutes of CPU |
| Z5 | the whole `.ci/run` on a clean clone with an empty HOME; SIGNOFF PASS for signoff/int1.toml and SIGNOFF OPEN for signoff/helder.toml, with run Z3's open rows and figures | 627a5f0 | 2026-12-25 | 7340 s on 8 cores, 959 minutes of CPU |

## Use

| Command | What it does |
|---|---|
| `make convert INPUT=0.27` | builds the sequencer library and converts one input (V, default 0.27) as the first row after power-down release at the typical corner, printing the input it sampled, its code and the ideal code; about 12 minutes of one core |
| `make layout` | draws int1 with Magic into build/layout/int1.gds, a few seconds |
| `make test` | draws int1, runs the pytest tests, then `signoff run` on signoff/int1.toml and signoff/helder.toml whole |
| `make crossings` | the shortest bench of each block at six crossings of the ranges, outside CI (Crossings of the ranges, in doc/); about 11 minutes with JOBS=2, 29 minutes of CPU |
| `make mismatch` | the five inputs at tt on the nominal models and on mismatch seeds 1 to 5, outside CI (Conversion over mismatch seeds, in doc/); about 30 conversions |

The project needs the sign-off command `signoff`, installed on the build machine, together with
ngspice 45 with OSDI, Verilator, Icarus Verilog, Magic, KLayout's Python module and the IHP SG13G2
kit under `$PDK_ROOT`. Only SIGNOFF PASS on the last line of `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the conversion command bench and the bench pixel model |
| rtl/, tb/ | sequencer, its d_cosim wrapper and its row bench |
| measure/ | Python measures (ideal transfer, fit, settling, charge, noise), with tests in tests/ |
| layout/ | the Magic script that draws int1, the GDS touch-up and the plot script |
| signoff/ | configurations (helder.toml for the column, int1.toml for the drawn int1), the locked limits copy and the open list |
| doc/ | design review, design failures, the trip attempts, the int1 layout, the crossings, the mismatch runs and the run history |
| tests/cases/ | the planted faults, each a patch applied to a copy of the project |

## Simulation settings

Every run uses gear integration with reltol = 1e-4 and the kit's models at the corner that
signoff sets. Benches whose circuits hold charge on nodes with no DC path by design (the
powered-down detector and modulator, the open holds, the switched-capacitor nodes) add `.option rshunt`, 1 TOhm
or 10 TOhm to ground on every node, which leaks about 1 pA a node or less.

The bench pixel (benches/pixel.spice) has 2 pF on its column line and drives col through 1 kOhm.
Its column load is one thick-oxide nmos of 8/2 um in two fingers, whose gate sits at 1.1 V in
every bench that carries the pixel: the conversion bench with its row history and dark pixel
decks, and first_rows. No run of the project records the column current that this load draws,
so none shows whether it gives the column current source of at least 20 uA that the plan asks
of the bench pixel (helder-column architecture, References and levels).

The conversion bench starts from a discharged circuit on a 1 us supply ramp (`uic`), with the
clock starting once the supply has settled, and each input is the first row after power-down
release. It sets xtrtol = 7, since ngspice otherwise cuts the truncation tolerance to 1 for any
XSPICE device, and solves with KLU, which went through time steps at which Sparse stopped. The
landing runs at the setting of its full run. A deck
that still stops with a time step too small runs again with its step capped at 9.7 ns and then
at 8.3 ns, and the bench notes each retry on its error output. The bench pixel's reset, preset
and transfer gates swing to 0.8 V above vpix, as from a boosted row driver, since at ss_cold
gates at vpix leave the column short of the 0.82 V that the end inputs need. Each input is set
in the row's own timing, first on pixels driving their holds, then by the column's own first
cycles up to the signal sample, and the full run fails unless the input it samples lies within
5 mV of the nominal value. The sampled input moves with the step sequence by up to 40 mV, so each
code is judged against the ideal code of the input that its own run sampled. chgtol = 3e-14
kept every residual within one code but stopped on more time steps, and chgtol = 1e-13 and looser
reltol settings stopped more often still, so none of them is used (Simulator setting of the column
benches, and Design failures).

## Budgets

| Quantity | Plan | Measured |
|---|---|---|
| one conversion run (one row, one input) | 10 minutes of one core | run Z3: 756 to 824 s of CPU for a full one-row run that ran through, 1511 to 1521 s for a two-row deck of the row history, and 19585 s for the bench at the three corners with its landing runs, row history, dark pixel and four retries, on a machine loaded to about 25 runs; run Z5: 1160 to 1443 s of CPU for the same one-row runs, with the same figures |
| one det_trip sample | 60 s | run Z2: 163 to 202 s of one core with the step capped at 5 ns, on a machine loaded to seven to nine runs (Design failures, Trip points follow the truncation setting; Trip search stops at control edges) |
| whole signoff run | 40 minutes on 8 cores, 200 minutes of CPU | run Z5: 7340 s (122 minutes, over CI's 120) for the whole `.ci/run` on 8 cores, with 959 minutes of CPU (57381 s user and 148 s system, as `/usr/bin/time` gave them); runs Z4 and Z3 on the same benches took 5866 s with 768 minutes of CPU and 4960 s with 608 |

Both the conversion and the whole run are over the plan's budgets, and far over what a machine
with two cores could finish within CI's 120 minutes. The conversion bench runs the row history
and dark pixel decks beside its own at tt, so in run Z3 the conversions and det_trip's 90
samples shared the 8 cores to the end. No looser truncation setting keeps every corner's conversion
(Simulator setting of the column benches), and det_trip's strobes sample a stage that is still
settling, so its setting stays too. Both misses are on signoff/pending. Earlier runs' times are
under Budgets in Run history.
