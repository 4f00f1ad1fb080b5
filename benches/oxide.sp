EUCSAR sampler oxide stress: both samplers at both ends of the input range
* Each input steps between 0 V and vref in the middle of every hold (the other side the
* opposite), so every tracking phase starts a full-scale step away from the held top
* plate, as at a full-scale input near Nyquist. 200 ohm a side; TRK at 1 MHz from a
* driver with 0.2 ns edges.
* The samplers load both CDAC sides and the comparator; every DAC input is held low.
* All sampler nodes go to oxide_nodes.txt; benches/oxide_post.py finds the largest
* gate-to-channel voltage of any sampler MOS above the supply.

VDDSOURCE vddsource 0 {vdd}
RVDDSOURCE vddsource vdd 1
VREFSOURCE vrefsource 0 {vref}
RVREFSOURCE vrefsource vref 1

* inputs: 0 V and vref, swapped with 2 ns edges at 0.6, 1.6 and 2.6 us
VSOURCEP sourcep 0 pwl(0 0 0.6u 0 0.602u {vref} 1.6u {vref} 1.602u 0 2.6u 0 2.602u {vref})
VSOURCEN sourcen 0 pwl(0 {vref} 0.6u {vref} 0.602u 0 1.6u 0 1.602u {vref} 2.6u {vref} 2.602u 0)
RSOURCEP sourcep vinp 200
RSOURCEN sourcen vinn 200

* logic drivers: 0.2 ns edges through two inverters
.subckt logic_driver IN OUT VDD VSS
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends logic_driver
XLOW vdd low vdd 0 logic_driver
VTRK trksource 0 pulse(0 {vdd} 0.1u 0.2n 0.2n 166.467n 1u)
XTRK trksource trk vdd 0 logic_driver

XSAMPLEP vinp topp trk vdd 0 bootstrap
XSAMPLEN vinn topn trk vdd 0 bootstrap
XDACP topp vref vdd 0 low low low low low low low low low
+ low low low low low low low low cdac
XDACN topn vref vdd 0 low low low low low low low low low
+ low low low low low low low low cdac
XCOMP topp topn low outp outn low low low low vbp vdd 0 comparator
XBIAS vbp vdd 0 bias
* wire load on VBP, about 150 um of Metal2 from the bias to the comparator
CWIREVBP vbp 0 20f
* wire loads, sampler to array and array to comparator
CWIRETOPP topp 0 5f
CWIRETOPN topn 0 5f

* TRK starts low, so the top plates float at time zero and their DC level is set by leakage
* alone, on a near-singular matrix (doc/failures/convert-operating-point.md); they start at
* mid-reference, which the first tracking phase overwrites
.ic v(topp)={vref/2} v(topn)={vref/2}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(trk) v(vinp) v(vinn) v(topp) v(topn)
+ v(xsamplep.hold) v(xsamplep.trki) v(xsamplep.holdd) v(xsamplep.trkd) v(xsamplep.bh)
+ v(xsamplep.bhm) v(xsamplep.xn) v(xsamplep.xnm) v(xsamplep.x) v(xsamplep.g) v(xsamplep.t)
+ v(xsamplep.b) v(xsamplep.p) v(xsamplep.y)
+ v(xsamplen.hold) v(xsamplen.trki) v(xsamplen.holdd) v(xsamplen.trkd) v(xsamplen.bh)
+ v(xsamplen.bhm) v(xsamplen.xn) v(xsamplen.xnm) v(xsamplen.x) v(xsamplen.g) v(xsamplen.t)
+ v(xsamplen.b) v(xsamplen.p) v(xsamplen.y)
tran 0.1n 4.1u 0 1n
wrdata oxide_nodes.txt v(vdd) v(trk) v(vinp) v(vinn) v(topp) v(topn)
+ v(xsamplep.hold) v(xsamplep.trki) v(xsamplep.holdd) v(xsamplep.trkd) v(xsamplep.bh)
+ v(xsamplep.bhm) v(xsamplep.xn) v(xsamplep.xnm) v(xsamplep.x) v(xsamplep.g) v(xsamplep.t)
+ v(xsamplep.b) v(xsamplep.p) v(xsamplep.y)
+ v(xsamplen.hold) v(xsamplen.trki) v(xsamplen.holdd) v(xsamplen.trkd) v(xsamplen.bh)
+ v(xsamplen.bhm) v(xsamplen.xn) v(xsamplen.xnm) v(xsamplen.x) v(xsamplen.g) v(xsamplen.t)
+ v(xsamplen.b) v(xsamplen.p) v(xsamplen.y)
.endc
.end
