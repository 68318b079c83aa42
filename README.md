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
in blocks/, and works from 1.08 V to 1.32 V over -40 C to 105 C. The sequencer (rtl/) is
synthesisable SystemVerilog that runs inside ngspice through d_cosim with a Verilator library.
blocks/column.spice joins the blocks, the sequencer and the transistor drivers of every control.

## Results

The table is filled from one `signoff run signoff/helder.toml`; each figure names its run and
comes from the schematic's transistors.

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make convert` | builds the sequencer library and converts the five DC inputs at the typical corner, printing each code |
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
or 10 TOhm to ground on every node, which leaks under 1 pA. The conversion bench starts from a
discharged circuit on a 1 us supply ramp (`uic`), so no operating point is needed and none comes
from ngspice's transient fallback. It also sets xtrtol = 7, since ngspice otherwise cuts the
truncation tolerance to 1 for any XSPICE device and the run takes twice as long.

## Budgets

CPU_BUDGETS
