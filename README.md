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

## Results

Figures come from the schematic's transistors, as no block is drawn yet. Run A is `signoff run
signoff/helder.toml` in a clean clone of commit 403e540 on 2026-12-22. Run B is `signoff sim
signoff/helder.toml conversion --corner tt` on commit 89c2237. Run C is the conversion bench's own
code, run by hand with the signoff header and netlist of run B for single inputs (0.257 V and
0.475 V at tt, codes 705 and 864; -0.54 V at ff_hot, which stopped). A row marked open is on signoff/pending
with its reason.

The whole conversion has not yet completed at any corner. At tt, two of the five inputs of run B
stopped with a time step too small in their second row and the others had not finished when
signoff's hour ran out. In run A the tt conversion failed on a shared netlist copy (since
mended), and the ss_cold and ff_hot conversions ran out of time on a loaded machine. At ff_hot the
first row at +0.6 V stops with a time step too small at 9.56 us, with or without more Newton
iterations. The -0.54 V input at tt stops at 16.55 us in the same way with itl4 = 100.
Both stops come at the same instant on every run, so they point at a circuit state, not at the
solver's tolerances. The transfer of the five inputs at tt is therefore not yet measured, and
conversion_typ stays open.

| Row | Limit | tt | ss_cold | ff_hot | Run | State |
|---|---|---|---|---|---|---|
| conversion_typ, five DC inputs | 2 LSB | not completed | | | B | open |
| conversion_corners | 4 LSB | not completed | timed out | stops at 9.56 us | A, B, C | open |
| wake | 1000 ns | 902.6 ns | timed out | stops at 9.56 us | C | open |
| active_current | 600 uA | 194 uA | | | C | open |
| settle, int1 full-scale step to 0.1 % | 45 ns | 7.2 ns | 11.2 ns | 6.3 ns | A | met on the schematic |
| bias_start, 1 us and 1 ms ramps | 1 uA | 10.1 uA | 6.0 uA | 16.5 uA | A | met |
| trip_rise, mean +/- 3 sigma | 14 to 26 mV | 11.5 to 26.3 mV | 12.9 to 24.2 mV | 8.1 to 28.0 mV | A | open |
| trip_fall, mean +/- 3 sigma | 14 to 26 mV | 12.5 to 25.9 mV | 10.5 to 24.5 mV | 11.7 to 29.5 mV | A | open |
| detector_charge | 2 pC | 1.11 pC | 0.80 pC | 1.76 pC | A | met |
| powerdown, 25 C | 200 nA | 7.5 nA | | | A | met |
| powerdown at 105 C | reported | 151 nA | | | A | stretch |
| int1_pm, int1_cm_pm | 60, 45 deg | 75.7, 104.4 deg | 77.6, 102.8 deg | 73.3, 107.1 deg | A | met |
| int2_pm, int2_cm_pm | 60, 45 deg | 74.0, 109.9 deg | 78.8, 109.7 deg | 72.5, 111.2 deg | A | met |
| detector_pm | 60 deg | 88.0 deg | 89.5 deg | 89.5 deg | A | met |
| model_match | 2 LSB | | | | | open, no model yet |
| logic rows | | | | | | open, not built yet |
| noise, estimate | 250 uV | 221.5 uV | 183.7 uV | 256.1 uV | A | stretch, missed at ff_hot |
| resolution | 10 bits | | | | | stretch, no model yet |

Rows of the project's own (plan budgets and guard figures), run A:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| int1 DC gain | 60 dB | 62.0 dB | 64.7 dB | 56.4 dB | open |
| int1 gain-bandwidth | 100 MHz tt, 80 MHz | 155 MHz | 114 MHz | 201 MHz | met |
| int2 DC gain, gain-bandwidth | 40 dB, 50 MHz | 57.8 dB, 108 MHz | 60.5 dB, 79 MHz | 52.2 dB, 140 MHz | met |
| int1 current | 180 uA at tt | 108 uA | | | met |
| hold settling, hold leakage | 0.12 mV, 2 mV | 0.0003, 0.016 mV | 0.0001, 0.001 mV | 0.010, 0.25 mV | met |
| bias wake to 1 % | 700 ns | 185 ns | 151 ns | 165 ns | met |
| phase non-overlap, early phase | 1 to 2 ns | 1.36, 1.32 ns | 1.94, 1.84 ns | 1.07, 1.09 ns | met |
| detector flags a 50 mV change, repeats the same row | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| detector kick on the floating reset hold | 0.5 mV | 5.45 mV | 5.84 mV | 5.74 mV | open |

## Use

| Command | What it does |
|---|---|
| `make convert` | builds the sequencer library and converts the five DC inputs at the typical corner, printing each code (at present the -0.54 V input stops, as Results says) |
| `make test` | runs the pytest tests, then `signoff run signoff/helder.toml` whole |

The project needs the sign-off command `signoff`, installed on the build machine, together with
ngspice 45 with OSDI, Verilator, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only
SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything
that failed is on the open list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the conversion command bench and the bench pixel model |
| rtl/, tb/ | sequencer, its d_cosim wrapper and its row bench |
| measure/ | Python measures (ideal transfer, fit, settling, charge), with tests in tests/ |
| signoff/ | configuration, the locked limits copy and the open list |
| doc/ | design review and design failures |

## Simulation settings

Every run uses gear integration with reltol = 1e-4 and the kit's models at the corner that
signoff sets. Benches whose circuits hold charge on nodes with no DC path by design (the
powered-down detector, the open holds, the switched-capacitor nodes) add `.option rshunt`, 1 TOhm
or 10 TOhm to ground on every node, which leaks about 1 pA a node or less. The conversion bench starts from a
discharged circuit on a 1 us supply ramp (`uic`), so no operating point is needed and none comes
from ngspice's transient fallback. It also sets xtrtol = 7, since ngspice otherwise cuts the
truncation tolerance to 1 for any XSPICE device and the run takes twice as long.

## Budgets

| Quantity | Plan | Measured |
|---|---|---|
| one conversion run (two rows, one input) | 10 minutes of one core | about 25 minutes of one core at tt (run C, two inputs, 1477 s and 1490 s with the machine shared) |
| one det_trip sample | 60 s | 55 to 75 s of CPU at tt and ff_hot |
| whole CI on 8 cores | 40 minutes | run A took 60 minutes in signoff, where it stopped the ss_cold and ff_hot conversions at the hour; the conversion bench now has 110 minutes, so a whole run is expected to take 60 to 100 minutes, since the conversion bench now ends its other inputs once one has failed |

CI's limit is 120 minutes. The conversion dominates: 15 runs of about 25 minutes of one core
each. Both the conversion and the CI time are over the plan's budgets.
