Design failures
===============

Each entry gives the symptom, its cause and the fix.

Decimator weight
----------------

Symptom
  The ideal transfer of the first loop had steps of 2 LSB, so the ideal quantization alone came
  close to the 2 LSB row.

Cause
  The count added four times the first-order sum to the second-order one, a weighting that does
  not match the loop coefficients.

Fix
  The plain second-order count, with c1 = 0.15, c2 = 0.5 and b2 = 0.3. No step of the ideal
  transfer is over 0.5 LSB of input (tests/test_loop.py).

Fit in the code domain
----------------------

Symptom
  Ideal codes of a converter with only a 3 % gain error left up to 1.5 LSB after a straight-line
  fit of codes against ideal codes.

Cause
  Two staircases taken at different input scales differ by up to a step each, whatever line is
  fitted between them.

Fix
  The fit scales and shifts the input of the ideal transfer, as a gain and offset error do, so a
  pure gain and offset error leaves no residual (tests/test_fit.py).

Clock in power-down
-------------------

Symptom
  The modulator and bias drew 4.2 uA in power-down at tt, against 200 nA.

Cause
  The phase generator buffers the clock and retimes run on it, so its clock tree toggled on
  every row, converting or not.

Fix
  The sequencer gates the phase clock with an enable that changes only while clk is low. In
  power-down the phase generator sees a static clock, and the modulator and bias draw 7.5 nA at
  tt (powerdown bench, run A listed under Results in the helder-column overview).

Balanced quantizer latch
------------------------

Symptom
  The power-down bench read 67 uA, all of it in the quantizer.

Cause
  The operating point put the output SR latch in its balanced state, with both outputs and both
  buffers at mid-rail. In use the latch always holds the last decision.

Fix
  The bench sets the latch to a decision with .ic, as the last conversion leaves it.

Power-down operating point
--------------------------

Symptom
  The power-down bench found its operating point only through ngspice's transient fallback,
  after gmin and source stepping had both failed.

Cause
  With the tails and switches off most nodes of the modulator float, so the operating point has
  no unique solution.

Fix
  The bench puts a 1 Tohm shunt on every node (about 1 pA each), as the conversion deck does.
  Dynamic gmin stepping then converges at tt and at 105 C, and the current reads 6.63 nA and
  147.4 nA against 6.99 nA and 147.1 nA before (`signoff sim` of powerdown at tt at commit
  ea1d320 and with the shunt).

Column netlist written by every input
-------------------------------------

Symptom
  One of the five conversions of a corner stopped at once with an unknown subcircuit, column.

Cause
  Each input's deck rewrote the shared copy of blocks/column.spice in the corner's folder while
  the other inputs' ngspice runs were reading it.

Fix
  The bench writes the copy once, before the five runs start.

Time step too small in the conversion
-------------------------------------

Symptom
  All five conversions at tt stopped with a time step too small, at random points of the second
  row, once xtrtol was raised to 7.

Cause
  The powered-down detector leaves its summing and output nodes floating by design, and the
  solver lost them when the truncation tolerance allowed longer steps.

Fix
  The conversion deck adds 1 TOhm from every node to ground (rshunt), as the detector benches
  already do. Two inputs at tt then ran to the end (run C listed under Results in the helder-column overview).

Slow conversion
---------------

Symptom
  One conversion of two rows took over 40 minutes of one core.

Cause
  ngspice cuts trtol to 1 when any XSPICE device is present, and tstep = 1 ns capped every step
  at 1 ns in the idle parts of the rows.

Fix
  tstep = 10 ns and xtrtol = 7 in the conversion deck. A conversion still takes about 25 minutes
  of one core at tt (run C listed under Results in the helder-column overview), over the plan's 10 minutes.

Conversion stops at a fixed instant
-----------------------------------

Symptom
  With the first row at +0.6 V, the conversion stopped with a time step too small at 9.56 us at
  ff_hot (first row) and at 16.55 us at tt for the -0.54 V input (second row). The -0.27 V input
  at tt stopped at 22.55 us.

Cause
  The first note blamed a circuit state because the stops came at the same instant on every
  run. That argument is void, since ngspice is deterministic. The rerun recorded in the Design
  review of the architecture plan (section Review of the first landing, L6) saved every node from 16.3 us and went through the
  stop. It places the stop 0.2 ns into the 0.5 ns ramp that the dac_bridge put on the gated
  phase clock (lclk_run), 1 ns after the clock's rising edge, with every node inside the rails
  except the boost bottom plates of int1's input samplers (-0.26 V) and the quantizer's
  SR-latch node na (1.39 V). It is a solver failure at a bridge edge that depends on the step
  sequence, and the per-cycle phase clock put such an edge in every converting cycle.

Fix
  The phase clock no longer passes through a bridge. The phase generator takes the column's
  analog clock through a transistor driver and gates it in a NAND with run, which the sequencer
  changes only while clk is low (blocks/phases.spice). The bridges now switch on control edges
  a few times a row, and on q.

Inputs off their nominal values
-------------------------------

Symptom
  The five inputs landed at -0.456 to +0.475 V instead of -0.54 to +0.54 V, so the ends of the
  transfer were not exercised.

Cause
  The bench mapped drain voltage to column level at DC with the reset switch on. In the row the
  reset switch's release lowers the floating diffusion by about 130 mV, and the discharged holds
  draw enough charge from the column line in the first row to move both levels by several
  millivolts more.

Fix
  The bench first takes two Newton passes on a deck of pixels driving their own holds in the
  row's timing, then runs the column itself for its first 13 cycles, which repeat the full run's
  time steps exactly, and corrects the drains once more. The full run fails unless its input
  lies within 5 mV of the nominal one.

Floating diffusion and time steps
---------------------------------

Symptom
  The same drain pair gave column levels up to 5 mV apart in a deck of 7 pixels and in a deck
  of 21, and a single pixel moved by 2 to 4 mV between maximum steps of 1 ns, 0.2 ns and 0.05 ns
  without converging.

Cause
  The 2 fF floating diffusion is pulled by the column line through the follower's gate when the
  discharged holds connect, and its final level depends on how ngspice steps through that
  transient.

Fix
  No bench pixel deck is trusted for the last millivolts. The column's own first cycles set the
  input (see Inputs off their nominal values), and every code is judged against the input that
  its own run sampled.

Looser tolerances for speed
---------------------------

Symptom
  With chgtol = 1e-13, abstol = 1e-10 and vntol = 1e-5 a conversion ran in a third of the time,
  but the same drains converted to 693 with the input at 0.2606 V instead of 715 at 0.2707 V with
  the kit's tolerances, 14 codes more than the input difference explains.

Cause
  Not run apart. The code moved by more than the input explains, which is enough to rule the
  setting out.

Fix
  Not adopted. The conversion runs with the tolerances of the signoff header (reltol = 1e-4).

Time step too small at logic events
-----------------------------------

Symptom
  With the phase clock out of the bridges, conversions still stopped with a time step too small
  at random instants (4.06, 5.46, 6.05 and 6.36 us at tt on different inputs and settings), each
  within a few nanoseconds of a clock edge or of a quantizer decision, and not at the same
  instant when only the stop time of the deck changed.

Cause
  Each stop ended on a step of 1.25e-20 s, an eighth of the least step that ngspice allows, and
  most named no node. d_cosim's source (read, not traced in a run) cuts the analog step at the
  time of every input event, so an event just after an accepted time point forces a step near
  that least size, where the large capacitors of the references leave the current check to
  rounding (one stop named vcmi). The 10 ps delay of the input bridges put every event just
  after the point at which its crossing was found.

Fix
  The input bridges use ngspice's default delay of 1 ns. The two decks that had stopped at 4.06
  and 5.46 us then ran to the end, and the -0.54 V input gave the same code (102) with the input
  thresholds at 0.3 and 0.7 of vdd and with a single threshold at half of vdd. That was not
  enough: in the next five-input run at tt two inputs stopped again (3.95 and 4.75 us), and one
  of them again with the step capped at 9.7 ns (5.45 us). Both decks ran to the end with the
  KLU solver in place of Sparse, as a stop in det_trip had before, so the conversion decks use
  KLU. A deck that still stops on a time step runs once more with its step capped at 9.7 ns; on
  the -0.54 V input that cap moved the sampled input by 3.9 mV and the code by 3, which is what
  the input explains.

Holds drained by int1's input samplers
--------------------------------------

Symptom
  In the first row at +0.6 V the hold common mode fell 3.3 mV a cycle, the difference fell 26 %
  in 18 cycles against 16 % from the sampling capacitors, and the low hold reached 0 V.

Cause
  The bootstrapped input samplers lifted their boost capacitors' bottom plates from 0 V to the
  hold in every phi1, taking 13 to 17 fC a cycle from a floating hold.

Fix
  Plain transmission gates (1 um NMOS, 2 um PMOS) sample the holds. The common mode now moves
  by under 0.5 mV over a conversion at tt (conversion, hold_cm_droop_mv).

Hold droop beyond the model
---------------------------

Symptom
  With the transmission gates, single conversions at tt rose about 0.88 of the ideal transfer's
  span, and the holds' difference decayed 12 to 14 % faster over 96 cycles than the sampling
  capacitors' 40 fF explain.

Cause
  The joined bottom plates share their own capacitance with the holds in every cycle, exactly as
  the sampling capacitors do: wire, junctions and overlaps of the sampler, join and reset
  switches, 13.6 fF with the first sizes.

Fix
  The join and reset switches were halved and the gates kept small, which leaves about 7 fF. The
  ideal transfer takes 47 fF as the charge that shares with the holds, and the decimator scales
  its count by 112/256 and subtracts 508 so that the ideal loop still puts -0.6 to +0.6 V on
  codes 2 to 1018 with an LSB of 1.18 mV. On two inputs at tt the decay then reads 1.007 and
  1.018 times the model's.

Wiring of the first int1 layout
-------------------------------

Symptom
  The first drawn int1 matched its schematic, but int1_step at tt read 46.4 ns with both outputs
  at the supply. A second cut with grounded shields between the tracks read 40.6 ns with the
  output common mode at 0.69 V.

Cause
  Every net that left its channel ran to a metal2 column at the left edge of the block, so its
  tracks crossed the whole width. The floating nodes of the switched-capacitor common-mode loops
  (cm1, cmc2 and the refresh plates) then carried 30 to 40 fF to their neighbours, against 10 to
  20 fF of drawn capacitance. The shields traded that coupling for 100 to 200 fF to ground on
  the same nodes.

Fix
  The devices of each function sit in one zone that lines up across the rows and with its
  capacitors, and every net that joins channels does so on a metal4 column beside its pins. The
  tracks of sensitive nets are ordered so that neighbours do not overlap in x. The floating
  nodes now carry 16 to 30 fF in all.

Gate vias of narrow devices
---------------------------

Symptom
  Magic's own check found metal2 and via1 spacing errors inside every 0.5 um device.

Cause
  The kit's generator puts the gate via of a narrow device 0.1 um from its drain vias.

Fix
  The generator draws no gate via (viagate 0). The gate is taken 0.65 um down on metal1 and
  changes layer below the device.

Input setting at ss_cold
------------------------

Symptom
  At ss_cold the Newton passes of the input setting diverged (reset and diode drains of 5.7 V
  and 0.42 V), and the bench pixel's signal level stopped near 0.74 V on the column, so the
  end inputs (+/-0.54 V, levels of 0.28 and 0.82 V) could not be set.

Cause
  The pixel's reset, preset and transfer gates were driven at vpix (2.97 V). Within their
  windows the floating diffusion and the photodiode charge only to about a threshold below the
  gate, and a 10 mV step of the diode drain then moved the signal level by 0.3 mV. At DC the
  same pixel reaches 1.19 V, because subthreshold conduction completes the charge given time.

Fix
  The bench drives the three gates from a rail 0.8 V above vpix, as a boosted row driver does.
  At ss_cold the pixel deck then sets all five inputs with slopes of 0.68 to 0.84 against the
  drains.

Landing at ss_cold
------------------

Symptom
  With the boosted gates, the column's own first cycles at ss_cold put the levels 12 to 37 mV
  from those of the pixel deck, where the single landing correction had left under 5 mV at tt.

Cause
  Not run apart. The pixel deck has no detector and no int1 samplers on the holds, and the
  column line settles more slowly at -40 C.

Fix
  The bench corrects the drains by the first landing's levels, which left under 2 mV on every
  input at ss_cold and on +0.27 V at tt. On mismatch seeds one correction of under 40 mV left 7
  to 8 mV (Conversion over mismatch seeds), so the landing now runs again, three times in all at
  most, until the levels it reads lie within 5 mV of their targets, and the last correction is
  applied on top.

Retry read as a failure
-----------------------

Symptom
  At ss_cold the -0.54 V conversion stopped with a time step too small at 0.802 us, inside the
  supply ramp, and went through when run again with the step capped at 9.7 ns. The bench then
  printed every figure of its three inputs, yet signoff reported the bench as not measured.

Cause
  The note of the retry on the error output quoted ngspice's own message, and signoff reads any
  line with "Timestep too small" in a command's output as a failure of the whole command.

Fix
  The note names the deck and the instant of the stop in words of the bench's own. A deck that
  stops on every step setting still fails the bench with ngspice's message.

Clock during the supply ramp
----------------------------

Symptom
  At ss_cold two decks with different drains (the full run of -0.54 V and a landing run of
  +0.27 V) stopped with a time step too small at 0.802 us, 1 ns after a falling clock edge,
  inside the 1 us supply ramp.

Cause
  The clock source swung to the full vdd from 50 ns on, while the supply of the clock driver and
  of every control driver was still ramping, and its edges reached the sequencer through the
  input bridge.

Fix
  The clock starts at 1.05 us, on the settled supply, with its edges at the same instants as
  before. The landing run of +0.27 V at ss_cold then ran uncapped in 41 s of CPU against 52 s,
  and its levels moved by 0.1 mV.

Looser tolerances, second attempt
---------------------------------

Symptom
  The full deck of +0.27 V at tt with its drains fixed sampled 0.2698 V with reltol = 1e-4. With
  reltol = 3e-4 it sampled 0.2585 V and stopped with a time step too small at 10.26 us, and with
  reltol = 1e-3 it sampled 0.2386 V and stopped at 7.55 us.

Cause
  Not run apart. The floating diffusion's level follows the step sequence (see Floating
  diffusion and time steps), which a looser reltol changes, and the stops are of the kind
  described under Time step too small at logic events.

Fix
  Not adopted. No code could be compared with that of reltol = 1e-4, so the conversion keeps the
  signoff header's tolerances.

  A third attempt ran the -0.54 V input at tt on the schematic int1 (`signoff sim
  signoff/helder.toml conversion --corner tt --schematic` with CONVERSION_INPUTS set, at commit
  0e751a2 with `.option reltol=1e-3` added to the deck). Its landing runs took 32 to 49 s of CPU
  against 57 s, and it landed within 5 mV, but the full run stopped with a time step too small at
  4.25 us uncapped, at 6.85 us capped at 9.7 ns and at 7.15 us capped at 8.3 ns, each in the first
  twenty counted cycles. The same input with reltol = 1e-4 ran to its end (code 54 against an
  ideal 53, 1181 s of CPU for the full run on a fully loaded machine).

Row history stops at cycle 22 of the second row
-----------------------------------------------

Symptom
  Every two-row deck of the row history at tt (equal, after a rise and after a fall) stopped with
  a time step too small at 16.2503 us, 0.3 ns into the rising clock edge of cycle 22 of its
  second row, with Sparse and with KLU and with different drains. Before the stop KLU warned of a
  singular matrix at an internal gate node in int2 and at the pixel follower's bulk, and the
  poly resistors warned of voltages beyond their model's vmax. With its first row at +0.6 V, the
  deck after a fall also stopped at 5.362 us in its first row, at that instant again when run
  once more.

Cause
  Not found. A stop at one instant in decks of different inputs and solvers belongs to the
  timing of the deck, not to the state of one input's circuit.

Fix
  Not complete. The bench starts its rows 123 cycles apart, three idle cycles after the
  sequencer's 120, and a deck that stops runs again with its step capped at 9.7 ns, then at
  8.3 ns. Three of four runs then got past the second row's cycle 22, and the deck after a rise
  ran to its end with no cap. The equal deck stopped at 24.350 us, and the deck after a fall
  stopped at 19.150 us when capped at 9.7 ns and at 16.5503 us, cycle 22 of its second row
  again, when capped at 8.3 ns. The stop at cycle 22 therefore follows the row's own timing
  rather than the instant, and every stop of these runs fell at the start of a rising clock
  edge, where the clock source puts a breakpoint.

  The capped retries ran one after another, and with three two-row decks they set the whole
  run's wall time (106 minutes in CI, against its 120-minute limit). The bench now runs each
  deck once, with no cap, until the stops themselves are mended. With int1 on the floorplan with
  sampler rows (`signoff sim signoff/helder.toml row_history --corner tt` at commit 4871f8c) the
  deck after a rise stopped at 6.450 us in its first row, at the start of a rising clock edge,
  and the bench ended the other two decks 12 minutes into the run.
  With the strobe after phi2 (the whole CI run on a clean clone of commit eda4d4c) all three
  decks ran to their ends with no cap, in 1486 to 1491 s of CPU each, and row_spread read 2
  codes against 1.
  With a dark-pixel row and a 0 V row added to the same bench as one-row decks (the pixel deck
  then set five levels at once), the equal deck stopped at 18.05 us, at the start of a rising
  clock edge of its second row, and the bench ended the others. The dark-pixel rows moved to a
  bench of their own, and the row history, back to its three levels, ran to the end at commit
  416edd6 (`signoff sim signoff/helder.toml row_history --corner tt`): row_spread read 1 code,
  with the ideal transfer taking the drawn column's 53 fF of sharing.
  With the clock gate, the detector's own drivers and the first row's copy in cycle 2 (the whole
  CI run on a clean clone of commit 390acbc), the equal deck stopped at 16.65 us, at the start
  of a rising clock edge of its second row, and took the whole conversion bench at tt with it.
  Run alone, the same deck stopped there again with no cap and ran to its end capped at 9.7 ns
  and at 8.3 ns. Capped at 9.7 ns the deck after a rise stopped at 16.55 us and the deck after a
  fall at 18.25 us, and capped at 8.3 ns all three ran to their ends, in 18 to 19 minutes each
  with four runs sharing eight cores. The decks of the row history now run capped at 8.3 ns, and
  a deck that stops runs again with no cap and then capped at 9.7 ns.

Trip search stops at control edges
----------------------------------

Symptom
  Under the 10 ns step cap, det_trip samples 8 and 21 at ff_hot stopped with a time step too
  small at node vcm (62.15 and 206 us), and so did the gain-of-eight detector's sample 1 at tt
  on a shortened deck (29.15 us). Under a 5 ns cap the gain-of-eight detector's sample 4 at tt
  stopped at 207.55 us.

Cause
  Not found. Every stop seen falls on a control edge at a driver's input, before the driver's
  output moves: sf for ff_hot sample 8 and for the shortened deck's stop, sr for tt sample 4, and
  det_en_r or det_en_s in the trials of other step settings. At the ff_hot stop every node is
  inside the rails. gmin, abstol, itl4
  and KLU left the ff_hot stop at the same instant, and with vcm defined last the message names
  node rise, so the named node only marks the first equation that fails. The solver's failure
  itself was not traced. Ramps of another length move the stops but leave them on control edges
  at driver inputs (Fix).

Fix
  On the detector of that time none was found: a 5 ns cap ran the three samples above past their
  stops but stopped another, so the deck kept its 10 ns cap. Three changes to the
  deck alone were tried on the ff_hot samples, each against the deck of commit 4105d60, on
  which samples 1 to 7 ran to their ends and sample 8 stopped at 62.1503 us. A hand run is
  ngspice -b in its own folder on the sample's deck as signoff writes it (``signoff sim
  signoff/helder.toml det_trip --corner ff_hot --samples 2``, with the seed set to N).

  .. list-table::
     :header-rows: 1
     :widths: 28 72

     * - Attempt
       - Result
     * - 1. Retry in the control section: when the last time point fell short of 240.99 us,
         ``reset`` and ``tran 10n 241u 0 5n`` once, and the measures read that second run
       - Sample 8 ran to its end by hand (22.25, 18.75, 22.25 and 18.75 mV, drift -0.814 mV,
         236 s of CPU for both runs), with the same operating point after the reset, so the
         mismatch draw was kept. signoff gave the sample no value all the same, because the
         first run's stop stays in the log and any ngspice error voids a run (``signoff sim
         signoff/helder.toml det_trip --corner ff_hot --samples 8 -j 2``, the retry on top of
         commit 4105d60). Samples that do not stop never enter the retry.
     * - 2. Every control edge fed to a driver ramps over 2 ns and starts 0.5 ns earlier, so its
         midpoint stays (commit 3dfb174, reverted in 668dfd7)
       - Samples 8 and 21 ran to their ends by hand (21.75, 18.75, 21.75, 19.25 mV in 172 s and
         20.25, 20.75, 20.25, 20.75 mV in 168 s), but in ``signoff sim signoff/helder.toml
         det_trip --corner ff_hot --samples 8 -j 2`` samples 3 and 6 stopped at 215.05 and
         224.15 us, on the sr and sf edges of trial rows. Samples 1, 2, 4, 5 and 7 gave
         their former figures. The nominal samples gave the former figures at ss_cold and ff_hot
         and fall_mv 18.25 in place of 18.75 mV at tt (``--corner tt,ss_cold,ff_hot --samples
         0 -j 2`` at both commits, 485.0 s of user time for the three against 474.7 s). The driver
         outputs crossed half of vdd 110 ps later on rising edges and 79 ps later on falling
         ones.
     * - 3. The same edges ramping over 0.5 ns and starting 0.25 ns later
       - Samples 3, 6, 8 and 21 ran to their ends by hand in 144 to 153 s each. Samples 3 and 6
         gave their former figures, sample 8 gave 22.25, 18.75, 21.75 and 19.25 mV and sample 21
         gave 20.75, 20.75, 20.25 and 20.75 mV. In ``signoff sim signoff/helder.toml det_trip
         --corner ff_hot --samples 8 -j 2`` at commit 82b0353 (reverted in 42b272b) sample 1
         stopped at 218.15 us on the sf edge of a trial row, samples 2 to 7 gave their former
         figures, and sample 8 ran to its end.

  Each change of the step sequence, by the cap or by the edges, went through the stops it was
  tried on and stopped other samples: two of the first eight at ff_hot with 2 ns edges and one
  of the first eight with 0.5 ns edges, against one of eight on the deck of 4105d60. A stop
  therefore appears to depend on one sample's step sequence at a driver's switching input, and
  a fix in the deck alone needs a retry that signoff accepts, or the solver's failure read at
  one of these instants. Between step sequences a figure of one sample moved by at most 0.5 mV
  in the runs above, the change that one flipped last trial makes. The nominal samples were not
  run with 0.5 ns edges.

  With the detector and drivers of commit 096e33c, the 10 ns cap stopped samples 14 and 22 at
  tt, 18 and 19 at ss_cold and 2 at ff_hot, each on an sr or sf strobe edge of a trial row (runs
  X and Z). Under a 5 ns cap all 90 samples ran to their ends and every search turned back
  inside its range (run Z2); tt sample 14 gave the same figures under 2, 5 and 7 ns caps, within
  the 0.5 mV that one flipped last trial makes. The deck now caps
  its step at 5 ns. A sample took 163 to 202 s of CPU under it, on a machine loaded to seven to
  nine runs, against about 165 s under the 10 ns cap (Design review, E8).


Supply ammeter in the column
----------------------------

Symptom
  With int1 drawn, the conversion's landing deck took over 440 s of CPU at tt, against 40 s
  before, on the extracted and on the schematic int1 alike.

Cause
  A 0 V source in int1's supply, added to read its current for the wake time. The same deck
  without it took 40 s.

Fix
  The source is gone. The bench finds the fingers of int1's tail device in the netlist by their
  nets and sums their currents.

Extracted bottom plates share with the holds
--------------------------------------------

Symptom
  On the extracted int1, the +0.27 V input at tt sampled +0.2686 V and converted to 674 against
  an ideal 738 (731 on the schematic), and hold_gain_ratio read 1.728 against 1.045 on the
  schematic (`make convert` at commit 68fdfe2, with one retry capped at 9.7 ns).
  In run G (a whole run on a clean clone of 68fdfe2) the five inputs decoded within 2.435 LSB at
  tt, 6.023 LSB at ss_cold and 1.240 LSB at ff_hot after the fit, with fitted gains of 0.806 to
  0.830, against 0.000 LSB and 0.97 on the schematic in run D.

Cause
  The drawn bottom-plate nets of the sampling capacitors carry 26 fF each (bsp, bsn), against
  the 3 fF that the schematic estimated. All of it shares charge with the holds in every phi1,
  so the holds decay faster than the 47 fF that the ideal transfer and the decimator assume.

Fix
  The samplers, the joining switch and the reset switches left rows ns and ps for two short rows
  of their own right under the sampling capacitors, and xcs1 and xcs2 moved to the middle of
  their mirrored group with their bottom-plate tabs facing. Each bottom plate now runs at the
  height of its pins inside those rows and comes down from its tab on one line (First integrator
  layout, Sampler rows). `signoff extract signoff/int1.toml int1` gave 26.2 fF on bsp and 26.1 fF
  on bsn at commit 38fdcbe, and 5.9 fF and 6.0 fF at commit 1cad83a, each the sum of every
  capacitance on the net. tp and tn fell from 25.9 and 23.1 fF to 25.0 and 21.9 fF. In run I
  (the conversions at the three corners at commit a9850d6) the fitted gain rose to 0.962, 0.955
  and 0.958 and the residual fell to 1.039 LSB at tt and 0 LSB at ff_hot, but hold_gain_ratio
  still reads 1.152, 1.207 and 1.156. With the strobe after phi2 (run J, Mid-scale code at
  ss_cold) it reads 1.131, 1.113 and 1.157. The sharing that remains is about 6 fF over the
  ideal transfer's 47 fF at tt. No shorter drawn plate was found, so the ideal transfer and the
  decimator now take the 53 fF that the extracted column's decay reads at tt (47 fF times 1.131).
  The decimator scales its count by 117/256 and subtracts 551, so that -0.6 to +0.6 V still
  spans codes 1 to 1023.
  In run O (the whole CI run on a clean clone of 52b6a76) hold_gain_ratio read 0.975 at tt,
  0.955 at ss_cold and 1.027 at ff_hot, and the fitted gain 1.002, 1.008 and 0.996. At tt the
  four inputs beyond 0.2 V read 0.975 to 1.004, so the decay depends on the input by about 3 %
  as well as on the corner, and ss_cold stays open.

Mid-scale code at ss_cold
-------------------------

Symptom
  In run I the 0 V input at ss_cold converted to 479, where a line through the other four codes
  gives 491, and the residual read 10.475 LSB. Its holds, which start equal, ended 16.3 mV apart
  (hr low), against 4.8 mV at tt and 3.9 mV at ff_hot on the same input.

Cause
  The quantizer strobe rose 1.52 ns before phi2 fell (phases_check at tt), so a new decision
  switched the dac plates from one reference to the other while phi2 still connected them,
  after p2e had left the top plates floating. The run I deck of that input, run again by
  `ngspice -b` with the holds, the plates and the phases saved, showed tp - tn at +0.72 or
  -0.72 V and bsp - bsn at +0.25 or -0.25 V just before the samplers closed, with the sign of
  the new decision. hr - hs then moved by -3.05 mV on average in a sampling phase after a high
  decision and by +2.46 mV after a low one, 0.21 mV a cycle on average, so the holds carried an
  error that follows the decisions.

Fix
  The strobe now starts from a1n, once phi2 has fallen, and still ends on the delayed clock.
  phases_check prints the lag as strobe_lag_ns (1.15, 1.61 and 0.91 ns at tt, ss_cold and
  ff_hot, against -1.52 ns at tt before), and the row phases_strobe_lag holds it to 0.5 ns or more.
  The strobe is 8.8, 11.1 and 7.4 ns wide.
  In run J (the conversions at the three corners at commit a172999) the 0 V input at ss_cold
  converted to 493 and the residual read 1.030 LSB, with 0 LSB at tt and 1.042 LSB at ff_hot.

Code moved by the step sequence
-------------------------------

Symptom
  One conversion deck gave two codes seven apart with two step settings. The +0.54 V deck of
  run I at tt, which had run to its end capped at 9.7 ns (927), gave 934 with no cap. The
  +0.54 V deck of run J at tt, which had run to its end with no cap (932), gave 925 capped at
  9.7 ns. Each was `ngspice -b` on the deck as the bench wrote it, with only the cap changed.

Cause
  The sampled input, not the modulator. The +0.27 V deck at tt, run at commit 1b68700 under eight
  settings (no cap, caps of 9.7 and 8.3 ns, xtrtol = 14, chgtol = 3e-14, chgtol = 1e-13 with an
  8.3 ns cap, the drains of another landing, the detector removed), gave codes from 690 to 743,
  and the input that each run sampled on the holds moved with them, from 0.2332 to 0.2973 V. The
  code less the ideal code of that sampled input stayed at -21 (-23 with the detector removed)
  in every run. The pixel's floating diffusion and the holds take their levels through the
  step sequence (Floating diffusion and time steps), by up to 40 mV, while the transfer from the
  sampled input to the code is resolved within one code.

Fix
  Every code is judged against the ideal code of the input that its own run sampled, and the
  landing runs at the setting of its full run, so that the sampled input lies within 5 mV of the
  nominal value at that setting. The spread between two settings is recorded on all five inputs
  at every corner in Simulator setting of the column benches.

Landing on mismatch seeds
-------------------------

Symptom
  In run M2 (Conversion over mismatch seeds) no seed gave a code. On seeds 1, 2 and 5 the
  column levels of the first landing run lay 60 to 90 mV from their targets, each correction
  moved them by 15 to 26 mV, and some corrections left the column near 0 V. On seeds 3 and 4
  the first landing run stopped at its initial time point.

Cause
  The pixel instances. The drains and their slopes were found on the pixel deck's own
  instances, three an input, and the kit's mismatch models give each instance its own
  deviations, so a slope was the difference of two pixels: in run M2's seed 1 a 10 mV shift of
  the diode drain moved the reset level, taken before the diode is read, by 4.5 mV. With the three shifts in three decks
  alike in their instances the slopes are one pixel's, but a 10 mV shift was then no larger than
  the few millivolts by which the signal level moves between decks with their own step sequences:
  on seed 2 the slopes read -0.46 to +1.27, and on seed 5 a slope of 0.10 threw a diode drain to
  -38 V in the second pass.

Fix
  On the mismatch models each pass runs one deck a drain shift (commit 7c08bac), the shift is
  50 mV, and no correction moves a drain by more than 0.5 V (commit 51561c5); a landing still off
  after a correction takes the column's own secant over that step in place of the pixel deck's
  slope, up to four landing runs (commit 082644b). The conversion over mismatch seeds records the
  runs.

  The split decks first served every model set. Run P, the whole CI run on a clean clone of
  51561c5, then ended in SIGNOFF FAIL: the row history's deck after a fall stopped on a time step
  at 22.25 us, and dark_shift read 3 codes against 2 (zero row 474 against an ideal 496, dark row
  468 against 487), where run O had read 1. The conversion rows held (0.996, 0.992 and 0.000 LSB).
  On the nominal models every pixel instance is alike, so the bench there keeps one deck for all
  three shifts and a 10 mV shift (commit ec22c3b). Its second pixel deck and the first landing
  decks of the five inputs at tt, written out by hand at ec22c3b, are those of run O but for their
  file paths.

Phase timing with the real gate loads
-------------------------------------

Symptom
  Once phases_check loaded each phase with the switch gates that it drives in int1, int2 and the
  quantizer (91 devices copied from the blocks) in place of an ideal 200 fF, the least
  non-overlap at ff_hot fell from 1.08 to 0.92 ns and the early lead from 1.09 to 0.93 ns, under
  the 1 ns minimum. At tt and ss_cold both stayed within 1 to 2 ns.

Cause
  The real loads are 12 to 47 fF of gate charge a phase, well under 200 fF, so the phase edges are
  faster and the delays timed from the loaded late phase are shorter. Adding the extracted int1's
  wiring to the phase lines moved the figures by 0.01 ns. The delays follow the supply by about
  2.2 to 1 over the ranges, and ss_hot_low already read 2.08 ns with the ideal loads, so no plain
  lengthening of the delay fits every corner and crossing.

Fix
  Not built yet. The delay stage must follow the supply less, for example a current-starved stage
  fed from the bias. The rows stay on the open list with their figures.

Reset hold short after the detector copy
----------------------------------------

Symptom
  With the detector's copy of hr and int1's samplers on the holds, hold_settle read 1.37 mV at
  ss_cold after the step from 0.18 to 0.57 V, against 0.12 mV. Steps to 0.25 and 0.85 V settled
  within 0.07 mV, and tt and ff_hot within 0.011 mV.

Cause
  The copy switch, a transmission gate of 2 um NMOS and 4 um PMOS, conducts little near 0.57 V at
  1.08 V and -40 C. In its one-cycle window the 1.6 pF copy rises only from 0.18 to 0.535 V, and
  it still draws charge from hr when the window closes.

Fix
  Not built yet. A wider or boosted copy switch, a longer copy window or a smaller copy
  capacitor, chosen together with the detector's trip rows. The row stays on the open list, and
  so does the crossing of slow transistors at 1.08 V and 105 C, which reads 0.152 mV from the
  same cause (Crossings of the ranges).

Trip points follow the truncation setting
-----------------------------------------

Symptom
  At a fixed trial of 20 mV at tt, the fall overdrive at the strobe (outr less outs, 1 ns before
  sf) read 6.01 mV with the deck's setting, 8.22 mV with trtol = 2 and chgtol = 3e-15, and
  8.58 mV with trtol = 1 and chgtol = 1e-15. Searched on the nominal sample, fall_mv read 18.75,
  18.25 and 17.75 mV, and at ss_cold fall_hr_mv moved by 1 mV. Looser settings moved the trip
  points the other way: chgtol = 1e-13 moved fall_mv and fall_hr_mv by 0.5 mV, trtol = 35 moved
  rise_mv and fall_hr_mv by 0.5 mV, and chgtol = 1e-12 moved rise_mv to 14.75 mV and flagged a
  repeat row. A step cap of 50 or 100 ns stopped on a time step at a control edge of a repeat row
  (det_en_s rise, sr strobe), reported at node vcm, whose 100 pF only dominates the collapsed step.

Cause
  The strobes sample the stage outputs 50 ns after the threshold steps, while the overdrive is
  still falling by about 1 mV/ns (from 41 to 6 mV in the last 20 ns before the fall strobe), so
  each decision follows the truncation error of that settling. Each trial row gives exactly one
  decision, because the latch that is not searched sits about 130 mV from its threshold, so the
  four searches of 64 outcomes need their 24 trial rows.

Fix
  None in the bench. det_trip keeps its truncation setting and its 10 ns step cap, so its
  sample time stays about 140 s of one core. Its trip points are good to about 1 mV until the
  strobes come after the stage has settled, which is the settled fall decision that the detector
  still needs (design review, finding E4).

Conversion stops at chgtol 1e-13
--------------------------------

Symptom
  With chgtol = 1e-13 in the conversion deck, the full runs took 265 to 424 s of CPU at tt
  against 600 to 1100 s in earlier runs with ngspice's default of 1e-14, but two of five stopped
  with a time step too small at tt and five runs of four inputs at ss_cold, two of them again
  after a 9.7 ns cap, so the ss_cold conversion gave no figures. At tt the residuals of the
  -0.27 V and +0.27 V inputs moved by 2 codes from run Q's. Every stop fell 3.5 to 15.5 ns after a
  rising clock edge and ngspice recorded no node.

Cause
  Not found. Rerun alone on one stopped deck (0 V at ss_cold, its drains fixed, all nodes saved),
  the deck stopped again at 5.864 us, 13.5 ns after the rising clock edge of cycle 38 of the row,
  after the quantizer had decided and with every saved node settled, while the step had grown to
  2.7 ns. With itl4 = 40 it stopped at the same instant. The step was cut to 1.25e-20 s without a
  converged point, and ngspice names no node when the device models flag the non-convergence
  themselves. No bridge output changes during the counted cycles, so the stop is not a bridge
  edge. With chgtol = 3e-14 the same deck ran to its end and converted to 494, the code of
  run Q at that input and corner.

Fix
  chgtol = 1e-13 is not used. chgtol = 3e-14 stopped at the same point of the cycle, mostly at
  the falling edge of the quantizer strobe, ten times on 6 of 20 decks, so the column benches
  keep ngspice's default (Simulator setting of the column benches).

Control drivers outside the judged supply
-----------------------------------------

Symptom
  With the phase clock's driver on the judged supply and the clock running through 200 Ohm, the
  powerdown bench read 417.4 nA at tt against 200 nA, where the blocks alone drew 6.6 nA. With the
  detector's seven control drivers on the detector's supply, det_charge read 5.10 pC a row at
  ff_hot against 2 pC (3.23 pC of it the drivers'), 1.52 pC at tt and 1.11 pC at ss_cold.

Cause
  The run gate sat inside the phase generator, behind the clock driver, so the driver and its
  wiring toggled on every cycle of every row. The detector's drivers were the column's common
  driver, whose 2 um and 4 um output stages are sized for a few hundred fF of switch gates and
  leak 16 to 32 nA each at ff and 105 C, against loads of about 10 fF. Both benches had put the
  drivers on a supply that no figure read.

Fix
  A clock gate (blocks/clock_gate.spice) takes the place of the clock driver: its first stage
  is a NAND of clk and run, so with run low nothing behind the column's clock input toggles, and
  the modulator, bias and their four drivers draw 7.34 nA at tt and 164.6 nA at 105 C. The
  detector's controls get their own driver (blocks/det_driver.spice), minimum-width stacked
  NMOS and 0.5 um PMOS, which leaks about 0.7 nA at ff_hot and gives edges of about 1 ns. That
  brought det_charge to 2.09 pC at ff_hot, still over the limit, and the detector's own share was
  cut next. The buffer of the copy switch's gate, low for all but one cycle a row, got a 0.5 um
  PMOS in place of a short one that leaked 5.4 nA (2.04 pC). Waking side s in the middle of cycle
  9 instead of at its start gave 1.95 pC, but at ss_cold the rise latch then tripped on every
  trial of det_trip (rise_mv at the search's floor of 4.25 mV on every sample run), so that change
  was taken out again. The amplifier tails were narrowed by a tenth instead, from 8 to 7.2 um,
  which leaves each amplifier 1.0 uA at tt, 4.3 times the reference. det_charge then reads 1.20,
  0.88 and 1.94 pC at tt, ss_cold and ff_hot, of which the drivers draw 0.13, 0.11 and 0.22 pC
  (run Y).

  The trip points moved with the drivers' slower edges and the narrower tails. On eight paired
  samples at ss_cold the mean fall trip went from 18.9 to 15.8 mV, about 2.6 mV of it from the
  tails and 1 mV from the drivers, and at tt the falls read about 2 mV lower. Over the sets of
  run X the fall span at ff_hot narrowed from 11.0 to 29.0 mV (run D) to 13.8 to 25.5 mV, while
  its lower end fell from 11.4 to 9.6 mV at tt and from 9.9 to 6.3 mV at ss_cold, and the rise
  trips on the reset hold at ss_cold reach 33.8 mV against 31.7 mV. The trip rows stay on the
  open list with these figures.

Reset hold pulled by the detector's copy after power-up
-------------------------------------------------------

Symptom
  In the first_rows bench, the pixel, the holds and the detector under the sequencer, the first
  row after power-up held its double sample 21.9, 31.8 and 19.4 mV under that of the same pixel
  on holds alone at tt, ss_cold and ff_hot. The second row, from the same reset drain, was then
  compared with that pulled row, and at tt and ss_cold a pixel that rose by 5 mV converted again.

Cause
  The detector copies hr onto its 1.6 pF capacitor in cycle 3, the last cycle of the reset
  sample. After power-up that capacitor starts from 0 V, so the copy draws about 1 pC from the
  column line through the hold, and the line has less than a cycle to recover before shr opens.
  In later rows the copy starts from the previous reset level and the pull is a small part of the
  change between rows. The conversion bench lands each input on the level that the column itself
  samples, and det_trip and det_charge drive stand-in holds from a source, so none of them showed
  it.

Fix
  On the first row after reset the sequencer powers side r, and with it the copy, in cycle 2
  instead of cycle 3, so the line has cycle 3 to recover before shr opens. The first rows then
  hold within 2.47, 4.16 and 2.76 mV of the pixel's own double sample at tt, ss_cold and ff_hot
  (run Y). Other rows keep the copy in cycle 3, so the detector charge, judged on rows after the
  first, does not change. On eight paired samples at ss_cold det_trip read the same trip points
  as with the copy in cycle 3.

  The copy itself still ends under the hold, 15 mV at tt and 67 mV at ss_cold, where its
  transmission gate conducts little (Design review, E4), and the second row is compared with it:
  a 5 mV rise converts at tt and ss_cold, and a 48 mV fall repeats at ss_cold. first_row_decision
  stays on the open list. Two other first rows were tried. A copy through the whole reset window
  (cycles 0 to 3) held within 0.99 mV and decided right at every corner, but it raised det_trip's
  rise_hr at ss_cold from a mean of 24.2 to 28.1 mV on eight paired samples, and over 30 samples
  with it the 3-sigma upper end read 40.4 mV, so it was left out. A copy in cycle 1 held the first row within
  1.3 mV, but the second row's copy then closed a larger gap and held that row 4.88 mV low at
  ss_cold.
Dark pixel shift on the drawn int1
----------------------------------

Symptom
  dark_shift read 3 codes against 2 at tt in runs Z and Z3. The dark pixel, both holds near
  0.854 V, sampled -2.80 mV and read 490 against an ideal 510, and 0 V about 0.549 V sampled
  -2.26 mV and read 488 against 511. The bench's two decks at tt on the same commit gave the same
  codes (run Z1). It read 1 code in runs O to W.

Cause
  The drawn int1, uncovered by the first row's copy in cycle 2. Run Z1 ran the same two decks
  again in two ways. With int1's schematic in place of its extraction both rows read their ideal
  codes (511 and 510). With the extracted int1 and the sequencer built to copy hr in cycle 3 on
  the first row as well, as before, the copy pulled both rows' reset levels, so they sampled
  -20.0 and -32.5 mV and read 474 against 495 and 465 against 485, a shift of 1 code. Without
  the pull both rows sample within 3 mV of 0 V, where the zero row reads 23 codes under its ideal
  against 21 at -20 mV; the five bench inputs at tt read 20 to 24 codes under their ideals in run
  Z3. So the earlier 1 code came with the pull, and the shift and the offset are the drawn int1's.
  On the extracted int1, in run Z1's first two decks ended at 8 us with the holds saved, the
  holds' difference rose by 3.19 mV from the first counted cycle to 35 cycles later on the dark
  row, against 1.31 mV on the zero row. The holds and the bottom plates are balanced in the
  extraction that signoff writes for them (hr and hs 2.23 and 2.26 fF, bsp and bsn 5.88 and 5.99 fF),
  while the top plates and summing nodes are not (tp and tn 25.0 and 21.9 fF, vgp and vgn 18.6
  and 25.5 fF; Design review, E1 and E5). Which coupling carries the common mode into the
  difference was not traced.

Fix
  Not built yet. The first row's copy stays in cycle 2, since first_row_cds needs it, and the row
  stays on the open list until int1 is redrawn in common centroid with its halves mirrored.
