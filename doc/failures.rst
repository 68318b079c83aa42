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
