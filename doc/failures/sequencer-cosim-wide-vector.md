# Sequencer: d_cosim output vector wider than 32 bits

Seen in the first `convert` run at tt (schematic): ENOB 2.1 bit, and a DC input of +0.2 V
converted to 760 instead of about 615. The top plates showed the common mode falling by 0.12 V
at the first DAC step, so the N side's g-bank never charged.

Cause: the wrapper's output vector was 47 bits wide. A small test module that walks a single 1
through such a vector showed that the d_cosim shim built by `ngspice vlnggen` maps list
positions 15..46 to bits 31..0 and positions 0..14 to bits 14..0 again, so every signal above
bit 31 carried a copy of a low bit. NUP<7:0> sat there and followed the wrong registers.

Fix: the wrapper sends out only the 20 distinct nets. The sequencer's nup and pup are the same
registers as its pdn and ndn, so the bench wires the NUP pins from the pdn bridges and the PUP
pins from the ndn bridges. The result bits reach the bench through the wrapper's `$display`.
The DC input then converted to 618.
