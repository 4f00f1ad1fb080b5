# Bias: which ramp shows a broken start-up

Seen (schematic, the startup bench's deck from `signoff sim signoff/eucsar.toml startup`, run by
hand with one start-up device changed, comparator load):
- XSS left open (no start-up): the 1 us ramp never settles at slow (t_start_fast_us = 1000, the
  bench's value for no start) and the 1 ms ramp takes 98 us; at tt the 1 us ramp takes 2.8 us;
  at fast both pass.
- XSS's gate on VBP in place of X: the start-up never turns off; the unit current follows the
  supply, and the 1 ms ramp fails at every corner (t_start_slow_us = 91 to 95).
- XSP's gate on VBP in place of VSS: passes at every corner (0.04 to 0.86 us). The core's
  zero-current state is unstable in the kit's models (K = 8 in weak inversion), so leakage starts
  it on the 1 ms ramp and XCK's kick on the 1 us ramp.

Cause: in these models the core comes up from leakage when given time, so a dead start-up is
seen at slow on the fast ramp, and a start-up that never lets go is seen on the slow ramp.

Fix: the bench keeps both ramps at every corner and prints the worse, so both kinds of fault
fail the specification's 2 us.
