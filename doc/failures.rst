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
  With the first row at +0.6 V, the conversion stops with a time step too small at 9.56 us at
  ff_hot (first row) and at 16.55 us at tt for the -0.54 V input (second row). The -0.27 V input
  at tt stopped at 22.55 us.

Cause
  Not found yet. The stops come at the same instant on every run, with itl4 = 100 too, so they
  point at a circuit state rather than at the solver's tolerances.

Fix
  None yet. The conversion rows stay on the open list.
