EUCSAR sampler: two bootstrapped switches into both CDAC sides and the comparator input
* A full-scale sine (2.0 Vpp differential, 0.5 V common mode) at 15/32 MHz through
* 200 ohm a side; TRK at 1 MHz, high for 166.7 ns. Every DAC input is held low
* and the comparator clock too, so the top plates hold the samples. The deck
* writes each TRK falling 50 % crossing and the held differential voltage 100 ns
* later to sampler_samples.txt; benches/sampler_post.py takes the spectrum and
* the aperture. Sample 1 and 2 are warm-up, 3..34 the record.

VDDSOURCE vddsource 0 {vdd}
RVDDSOURCE vddsource vdd 1
VREFSOURCE vrefsource 0 {vref}
RVREFSOURCE vrefsource vref 1

* input, sin(2 pi f t) from t = 0, 200 ohm a side (the generator's impedance)
VSOURCEP sourcep 0 sin({vref/2} 0.5 {15/32*1e6} 0 0 0)
VSOURCEN sourcen 0 sin({vref/2} -0.5 {15/32*1e6} 0 0 0)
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
VTRK trksource 0 pulse(0 {vdd} 0 0.2n 0.2n 166.467n 1000n)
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
save v(trk) v(topp) v(topn) v(vddsource)
tran 1n 34.3u 0 2n
* measure results go to a log of their own: the deck's figures are the post's
meas tran vddv find v(vddsource) at=1n > sampler_measures.log
let half = vddv / 2
let vd = v(topp) - v(topn)
echo "# index trk_fall_s held_v" > sampler_samples.txt
let k = 1
while k <= 34
  meas tran tfall when v(trk)=half fall=$&k >> sampler_measures.log
  let thold = tfall + 100n
  meas tran vheld find vd at=$&thold >> sampler_measures.log
  echo "$&k $&tfall $&vheld" >> sampler_samples.txt
* a failed measure leaves no vector, so the next line can't repeat an old value
  unlet tfall thold vheld
  let k = k + 1
end
.endc
.end
