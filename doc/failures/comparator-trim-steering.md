# Comparator trim: steering switches left saturation at the strobe

Seen: trim bench probe at tt with one mismatch draw (schematic), the first trim with the bit
currents steered by PMOS switches at their drains. The switching points by bisection stepped by
0.41 to 0.45 mV between most codes but by 0.61 mV from code 7 to 8, while the preamp chain's DC
transfer moved by 0.42 mV there.

Cause: when the latch's tail turns on, the gate-source capacitance of its input pair kicks both
inputs up by about 0.2 V (0.21 V to 0.41 V at tt). The steering switches sat with their sources
only 0.25 to 0.3 V above the inputs, so they left saturation during the decision and the bit
currents moved with the number and size of the switches on each side.

Fix: the last unit of each bit's stack is now doubled, one into INP and one into INN, and TRIMk
switches their gates between VBP and VDD. These units stay saturated with their drains on the
inputs and load both inputs alike at every code; the shared upper units keep the device count
at 34.
