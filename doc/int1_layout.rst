First integrator layout
=======================

The first integrator (int1) is drawn by one Magic script, layout/int1.tcl, from the PDK's own
device generators (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). The script places every device
at a computed position in rows, and every wire follows a track or column that the script lists by
net. `make layout` runs it and writes build/layout/int1.gds, then layout/extblock.py adds the
extraction block (111/0) over the rppd resistors, which Magic leaves out of its GDS.

.. image:: int1_layout.png
   :width: 50%

Floorplan
---------

The block measures 139 um by 189 um (26,270 um2). From the bottom up it holds:

- the integrating and Miller capacitors, with their pins up into channel cb
- the amplifier's NMOS row (na), its PMOS row (pb) and the input pair (pa)
- the switch and logic rows, NMOS (ns) and PMOS (ps)
- the sampling, DAC and common-mode capacitors, with their pins down into channel cs

Every device row has a gate channel below it and a source and drain channel above it. A tap strip
runs along each row, tied to vss under the NMOS rows, to vdd in the PMOS rows and to tail in the
n-well of the input pair, which is the pair's bulk in the schematic.

Across the rows the devices are grouped in zones that line up with their capacitors:

===== ======================================================== =======================
Zone  Contents                                                 Capacitors
===== ======================================================== =======================
B     output common-mode switches                              xcm2c1, xcm2r1/2, xcm2c2
C     amplifier, input pair, reset and virtual-ground switches xci1/2, xcc1/2 (bottom)
A     first-stage common-mode switches                         xcm1c1, xcm1r1/2, xcm1c2
D     input samplers and their clock gates                     xcs1/2, xcd1/2
E     DAC switches and their logic                             xcd1/2 (shared with D)
===== ======================================================== =======================

Each pin reaches its net's Metal3 track in the adjacent channel on a Metal2 stub, and a net that
spans several channels joins them on one Metal4 column near its pins. The tracks of a channel are
listed bottom up in the script, with the sensitive nets nearest the devices and ordered so that no
two of them overlap in x within two tracks. Two Metal4 columns that overlap in height stand 3 um
apart, or 1 um where one of them is a supply or reference. A gate leaves its device on Metal1 and
changes layer 0.5 um below its contact, because the generator's own gate via sits 0.1 um from the
drain vias of a 0.5 um device. Fingers of 2 um and more carry vias over a fifth of their length
only, which keeps their Metal2 short.

Matching
--------

The input pair (xm1, xm2) is one 8-finger PMOS of 3.5 um by 0.8 um fingers in a single diffusion,
with the gates in the order vgp, vgn, vgn, vgp, vgp, vgn, vgn, vgp, so both halves share one
centroid. A separate dummy finger of the same size stands at each end, with every terminal on
tail. The drawn pair has four fingers a side where the schematic has three, at the same total
width, and LVS merges the parallel fingers.

The sampling and DAC capacitors stand in one mirrored group with a dummy of their size at each
end (dummy, xcs1, xcd1, xcd2, xcs2, dummy). The integrating and Miller capacitors form the
mirrored row dummy, xci1, xcc1, xcc2, xci2, dummy. Each common-mode capacitor set is mirrored
about its own centre (c1, r1, r2, c2). Dummies have both plates on vss, so LVS drops them.

Checks
------

`signoff run signoff/int1.toml -j 2` printed:

========= ======================================================================
Check     Result
========= ======================================================================
drc       pass, no violation in the kit's KLayout deck (antenna and density
          rules are not run)
lvs       pass, netgen: circuits match uniquely
pex       pass, int1.wiring_fF = 972.6 fF over all nets
faults    pass, int1_contact caught by lvs (68 nets in the layout, 67 in the
          schematic)
spec      settle fails as met on the schematic, because bias, int2 and the
          phase drivers of the bench are not drawn
========= ======================================================================

Magic's own check of the drawn cell reports no error either. The extracted netlist carries the
wiring capacitance in place of the schematic's former wire estimates:

======================== ==========================
Nets                     Extracted wiring (fF)
======================== ==========================
vgp, vgn                 19, 25
d1, d2                   40, 46
outp, outn               67, 68
cm1, cmc2                26, 30
bsp, bsn                 26, 26
======================== ==========================

The largest couplings between two signal nets are outp to outn (13.0 fF), most of it inside the
output reset switches xsz4n and xsz4p, and d1 to d2 (6.6 fF).

Settling on the extracted netlist
---------------------------------

The row settle (int1_step.settle_ns, 0.1 % within 45 ns) was run with
`signoff run signoff/int1.toml -j 2`, which simulates int1_step at each corner with int1 extracted
and bias, int2 and the drivers from their schematics:

========= ============ ============ ========== ==========
Corner    Extracted    Schematic    step_v     vocm_v
========= ============ ============ ========== ==========
tt        14.4 ns      7.27 ns      0.208 V    0.603 V
ss_cold   19.6 ns      19.2 ns      0.208 V    0.595 V
ff_hot    14.6 ns      6.26 ns      0.208 V    0.597 V
========= ============ ============ ========== ==========

The loop bench int1_loop on the same extraction, `signoff sim signoff/helder.toml int1_loop
--corner CORNER`, gives the phase margins and gains below.

========= ========== ============= ========= ==========
Corner    int1_pm    int1_cm_pm    Gain      GBW
========= ========== ============= ========= ==========
tt        66.0 deg   96.2 deg      62.1 dB   151.6 MHz
ss_cold   67.6 deg   95.2 deg      64.7 dB   111.9 MHz
ff_hot    63.4 deg   99.2 deg      56.4 dB   195.2 MHz
========= ========== ============= ========= ==========

The schematic gave 75.8, 77.8 and 73.3 deg of differential phase margin. The drop comes from the
wiring on d1, d2, outp and outn, which lowers the second pole, and it also slows the step at tt
and ff_hot, where the loop rings longer before it enters the 0.1 % band. The gain at ff_hot is
the schematic's own 56.4 dB, which stays open against the plan's 60 dB.

The int1 row of its own configuration stays on the pending list until bias, int2 and the phase
drivers are drawn, since signoff judges a row by every block that its bench holds.

Benches on the extracted netlist
--------------------------------

Extraction renumbers the devices and splits them into fingers. int1_loop and the noise bench
read int1's supply current at the operating point (iint1_ua, guarded by the row
int1_supply_guard at 30 to 300 uA) in place of the tail current. The conversion bench finds the
fingers of int1's tail device in the netlist by their nets (gate vbpl, between vdd and tail) and
waits for the sum of their currents to settle before it counts the wake time. A 0 V source in
int1's supply, tried first for that purpose, made the column's landing deck take ten times its
CPU time (over 440 s against 40 s at tt), so the column has none. The noise bench finds the sampling, DAC and integrating capacitors of an
extracted int1 by their nets, and takes every minimum-length device there as a switch.

Compaction attempt
------------------

Each zone is as wide as its widest row or capacitor group, which leaves the amplifier's rows
alone in their band. A trial that let each small capacitor group run on over the next zone cut
the block to 108 um by 187 um (20,230 um2), with LVS and DRC clean and the same wiring on the
floating nodes, but settle rose to 25.1 ns at tt, 25.9 ns at ss_cold and 33.9 ns at ff_hot (run
with `signoff run signoff/int1.toml -j 1`). In the trial the DAC plates, the sampling plates and
the holds carried 1.7 to 2.9 fF to logic nets, against 0.3 to 1.1 fF in the adopted layout, which
is the likely cause. The trial was not adopted.

The conversion bench was started once on the extracted int1 (`make convert INPUT=0.27`, tt). Its
landing run took 68 minutes of one core, and the run was stopped during the conversion itself, so
it gave no code and no wake time. The same landing run on the schematic (`--schematic`) ran 39
minutes before it started again with its step capped, so the two runs give no fair comparison of
run time. The noise bench at tt read 223.3 uV on the extracted int1 (`signoff sim
signoff/helder.toml noise --corner tt`).
