EUCSAR comparator decision time, PRST delay and supply current at 12 MHz
* Design check, not in the sign-off: +-0.25 LSB (0.5 mV) alternating each
* bit cycle, the input moving at CLK's falling edge like the DAC.
.include cells/bias.spice
VDDSOURCE vddsource 0 {vdd}
RVDDSOURCE vddsource vdd 1
VBIASSOURCE vddbias 0 {vdd}
XBIAS vbp vddbias 0 bias
* wire load on VBP, about 150 um of Metal2 from the bias to the comparator
CWIREVBP vbp 0 20f
* input: 0.5 V common mode, 1 kohm a side standing in for the DAC's settling
.param vd=0.5m
VINP inps 0 pwl(0 {0.5+vd/2} 41.7n {0.5+vd/2} 43.7n {0.5-vd/2} 125n {0.5-vd/2} 127n {0.5+vd/2} 208.3n {0.5+vd/2} 210.3n {0.5-vd/2} 291.7n {0.5-vd/2} 293.7n {0.5+vd/2})
VINN inns 0 pwl(0 {0.5-vd/2} 41.7n {0.5-vd/2} 43.7n {0.5+vd/2} 125n {0.5+vd/2} 127n {0.5-vd/2} 208.3n {0.5-vd/2} 210.3n {0.5+vd/2} 291.7n {0.5+vd/2} 293.7n {0.5-vd/2})
RINP inps inp 1k
RINN inns inn 1k
CINP inp 0 1p
CINN inn 0 1p
* 12 MHz strobe, high for the first 41.7 ns of each bit cycle, 0.2 ns edges
VCLK clk 0 pulse(0 {vdd} 83.3n 0.2n 0.2n 41.5n 83.33n)
* trim at mid code 8 (1000); OUTN starts high, so the first strobe shows no edge
VT3 t3 0 {vdd}
VT0 t0 0 0
XCOMP inp inn clk outp outn t3 t0 t0 t0 vbp vdd 0 comparator
* sequencer input load
COUTP outp 0 3f
COUTN outn 0 3f
.meas tran t2 trig v(clk) val='vdd/2' rise=2 targ v(outp) val='vdd/2' rise=1
.meas tran t3 trig v(clk) val='vdd/2' rise=3 targ v(outn) val='vdd/2' rise=1
.meas tran t4 trig v(clk) val='vdd/2' rise=4 targ v(outp) val='vdd/2' rise=2
.meas tran prst_rise trig v(clk) val='vdd/2' rise=2 targ v(xcomp.prst) val='vdd/2' rise=2
.meas tran prst_fall trig v(clk) val='vdd/2' fall=2 targ v(xcomp.prst) val='vdd/2' fall=2
.meas tran iavg avg i(vddsource) from=166.6n to=333.3n
.nodeset v(xcomp.xlatch.q)=0
.control
save v(clk) v(outp) v(outn) v(xcomp.prst) i(vddsource)
tran 0.02n 420n 0 0.1n
.endc
