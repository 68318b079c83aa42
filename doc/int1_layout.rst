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

The block measures 143 um by 179 um (25,590 um2). From the bottom up it holds:

- the integrating and Miller capacitors, with their pins up into channel cb
- the amplifier's NMOS row (na), its PMOS row (pb) and the input pair (pa)
- the switch and logic rows, NMOS (ns) and PMOS (ps)
- in zone D only, the two sampler rows, PMOS (pd) and NMOS (nd), right under the sampling
  capacitors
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
D     clock gates of the samplers (ns, ps); samplers, joining  xcs1/2, xcd1/2
      and reset switches (pd, nd)
E     DAC switches and their logic                             xcd1/2 (shared with D)
===== ======================================================== =======================

Each pin reaches its net's Metal3 track in the adjacent channel on a Metal2 stub, and a net that
spans several channels joins them on one Metal4 column near its pins. The tracks of a channel are
listed bottom up in the script, with the sensitive nets nearest the devices and ordered so that no
two of them overlap in x within two tracks. Nets that never meet in x may share one track height.
Two Metal4 columns that overlap in height stand 3 um apart, or 1 um where one of them is a supply
or reference. A gate leaves its device on Metal1 and changes layer 0.5 um below its contact,
because the generator's own gate via sits 0.1 um from the drain vias of a 0.5 um device. Fingers
of 2 um and more carry vias over a fifth of their length only, which keeps their Metal2 short.

In zone D, channels ps_sd and cs carry few tracks, so the sampler rows stand in the height between
them. The tracks that cross the zone (vdd, vcm, rstb, ck and ckb in ps_sd; bdp, tn, tp, bdn and
vss in cs) run below and above the rows, and the rows are placed from the top down so that their
last track lies one pitch under bdp. The script stops with an error wherever two tracks, two pins
or two overlapping columns would touch, or a pin would cross another device.

Sampler rows
------------

The rows hold the bottom-plate switches of both sampling capacitors. Each row has the reset
switches xsz5 and xsz6 at its ends and, between them, one three-finger device whose fingers are
the sampler xsi1, the joining switch xsj and the sampler xsi2, so the three share their
bottom-plate diffusions. LVS matches the fingers to the three devices of the schematic. The tap
of pd lies under its gate channel and reaches vdd in ps_sd; the tap of nd lies over its source
and drain channel and reaches vss in cs through one via in its middle.

bsp and bsn have no stubs in these rows. Each runs on a Metal3 track at the height of its pins,
over the devices, and the two tracks end 0.21 um apart, the Metal3 spacing, at the joining finger.
A pin at its own track takes its minimum Metal2 area downwards along its diffusion, away from the
stubs that leave its neighbours upwards. Each bottom plate comes down on one line: a Metal2 drop
from the capacitor's tab to the nd track, and a Metal4 column from there to the outer pin of pd.
The tab of xcs1 and xcs2 widens towards that line, so the drop passes no pin of another net. The
sampler devices carry vias over a tenth of a 2 um finger, a fifth of a 1 um finger and two fifths
of a 0.5 um finger.

The holds, hr and hs, join their two rows on short columns 0.765 um either side of the vcm column
in the middle of the rows, and the gate columns of pd stand in the same x range under the rows.
Inside the sampler rows, where the columns overlap by 6 um at most, they stand 0.75 um apart or
more. The gate columns of nd (ck, rst and p2) stand to the right of the rows, so their tracks
cross the bsn column once each.

Matching
--------

The input pair (xm1, xm2) is one 8-finger PMOS of 3.5 um by 0.8 um fingers in a single diffusion,
with the gates in the order vgp, vgn, vgn, vgp, vgp, vgn, vgn, vgp, so both halves share one
centroid. A separate dummy finger of the same size stands at each end, with every terminal on
tail. The drawn pair has four fingers a side where the schematic has three, at the same total
width, and LVS merges the parallel fingers.

The sampling and DAC capacitors stand in one mirrored group with a dummy of their size at each
end (dummy, xcd1, xcs1, xcs2, xcd2, dummy). The plates of this group stand 1.2 um apart and its
top-plate islands 0.8 um from their plates, twice and more the spacing of the other groups,
because every sidewall there loads a bottom plate. The pins of its left half are mirrored, so the
group is drawn alike on both sides and the two sampling plates meet with their bottom-plate tabs.
The integrating and Miller capacitors form the mirrored row dummy, xci1, xcc1, xcc2, xci2, dummy. Each common-mode capacitor set is mirrored
about its own centre (c1, r1, r2, c2). Dummies have both plates on vss, so LVS drops them.

Checks
------

`signoff run signoff/int1.toml --only drc,lvs,pex` and `signoff run signoff/int1.toml --only
faults` at commit 1cad83a printed:

========= ======================================================================
Check     Result
========= ======================================================================
drc       pass, no violation in the kit's KLayout deck (antenna and density
          rules are not run)
lvs       pass, 126 devices and 24 ports match
pex       pass, int1.wiring_fF = 904.6 fF over all nets
faults    pass, int1_contact caught by lvs (68 nets in the layout, 67 in the
          schematic)
========= ======================================================================

The spec group was not run on this floorplan. Magic's own check of the drawn cell reports no
error either. The extracted netlist carries the wiring capacitance in place of the schematic's
former wire estimates. The figures below sum every capacitance on a net, to ground and to other
nets, from `signoff extract signoff/int1.toml int1` at commit 1cad83a:

======================== ==========================
Nets                     Extracted wiring (fF)
======================== ==========================
vgp, vgn                 18.6, 25.5
d1, d2                   38.7, 45.7
outp, outn               66.7, 67.7
cm1, cmc2                26.1, 29.3
tp, tn                   25.0, 21.9
bsp, bsn                 5.9, 6.0
hr, hs                   2.2, 2.3
======================== ==========================

The largest couplings between two signal nets are outp to outn (13.0 fF), most of it inside the
output reset switches xsz4n and xsz4p, and d1 to d2 (6.6 fF). On bsp the largest are to bsn
(1.15 fF), hr (0.80 fF), tp (0.72 fF) and vcm (0.71 fF), and bsn mirrors them, most of each
inside the switches and the capacitor cells themselves. The new columns load ck by 6.6 fF and p2
by 9.0 fF more than the earlier floorplan did.

Settling on the extracted netlist
---------------------------------

The int1 configuration judges the row settle (0.1 % within 45 ns) on int1 alone, with the bench
int1_alone: the extracted int1 with a bench bias (two diodes fed with the bias block's reference
current at the corner, which bias_start prints as iref_ua: 10.06, 6.04 and 16.50 uA), int2's
input network as its load, and phase and control sources through 500 ohm, the output resistance
of a phase driver. `signoff sim signoff/int1.toml int1_alone --corner CORNER` on the floorplan
with the sampler rows, at commit a9850d6, printed:

========= ============ ========== ==========
Corner    settle       step_v     vocm_v
========= ============ ========== ==========
tt        12.1 ns      0.206 V    0.573 V
ss_cold   18.6 ns      0.206 V    0.561 V
ff_hot    11.2 ns      0.205 V    0.574 V
========= ============ ========== ==========

The whole column's int1_step, with bias, int2 and the drivers from their schematics, was run on
the earlier floorplan with `signoff run signoff/int1.toml -j 2`, when that configuration still
held those blocks:

========= ============ ============ ========== ==========
Corner    Extracted    Schematic    step_v     vocm_v
========= ============ ============ ========== ==========
tt        14.4 ns      7.27 ns      0.208 V    0.603 V
ss_cold   19.6 ns      19.2 ns      0.208 V    0.595 V
ff_hot    14.6 ns      6.26 ns      0.208 V    0.597 V
========= ============ ============ ========== ==========

The loop bench int1_loop, `signoff sim signoff/helder.toml int1_loop --corner CORNER`, gave the
phase margins and gains below on the earlier floorplan, and the same figures to 0.2 deg and 0.1 dB
on the floorplan with the sampler rows (66.1, 68.6 and 63.5 deg; 62.1, 64.7 and 56.4 dB).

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

signoff judges a row on the extracted netlist only when every block of its bench is drawn, so
the int1 configuration holds int1 alone, and the column's int1_step stays a row on the schematics
of bias, int2 and the drivers.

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
alone in their band. On the earlier floorplan, before the sampler rows, a trial that let each
small capacitor group run on over the next zone cut the block to 108 um by 187 um (20,230 um2),
with LVS and DRC clean and the same wiring on the floating nodes, but settle rose to 25.1 ns at
tt, 25.9 ns at ss_cold and 33.9 ns at ff_hot (run with `signoff run signoff/int1.toml -j 1`). In
the trial the DAC plates, the sampling plates and the holds carried 1.7 to 2.9 fF to logic nets,
against 0.3 to 1.1 fF in the layout of that time, which is the likely cause. The trial was not
adopted.

The conversion bench was started once on the extracted int1 (`make convert INPUT=0.27`, tt). Its
landing run took 68 minutes of one core, and the run was stopped during the conversion itself, so
it gave no code and no wake time. The same landing run on the schematic (`--schematic`) ran 39
minutes before it started again with its step capped, so the two runs give no fair comparison of
run time. The noise bench at tt read 223.3 uV on the extracted int1 (`signoff sim
signoff/helder.toml noise --corner tt`).
