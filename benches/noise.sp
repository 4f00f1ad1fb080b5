EUCSAR comparator input-referred noise and preamp 1 tail V_SD
* An estimate from .noise (ngspice devices are silent in transient), schematic.
* 1) Preamp chain: CLK low, PRST low, trim code 8, input at 0.5 V common mode through
*    1 kohm a side. Output noise at the latch's inputs (the latch in reset loading them),
*    integrated from 100 kHz to 10 GHz and divided by the chain's gain at 100 kHz. Below
*    100 kHz (a tenth of the conversion rate) the noise is the same for all ten decisions
*    of a conversion and acts as offset; above, the preamps' own poles (about 26 and 50 MHz)
*    close the band.
* 2) Latch: a replica of its input pair and tail (kit devices at the latch's sizes) at the
*    integration point (tail on, drains held at 0.3 V, gates at the preamp output's common
*    mode). The pair integrates its current on X and Y (about 5 fF each) until they reach
*    about 0.4 V, so T_int = 5 fF * 0.4 V / I_pair; white noise over a boxcar of T_int has a
*    noise bandwidth of 1/(2 T_int). The input-referred density at 100 MHz times that band,
*    divided by the chain's gain. A latch at a static balance point is no estimate: with CLK
*    held high its pair sits in triode and the input barely acts.
* The two add in power. The kit's rppd makes thermal noise in .noise (3.6e-8 V/rtHz for
* 78 kohm, as 4kTR gives).
.include cells/bias.spice
.option sparse
VDDSOURCE vdd 0 {vdd}
XBIAS vbp vdd 0 bias
* wire load on VBP, about 150 um of Metal2 from the bias to the comparator
CWIREVBP vbp 0 20f
VCM cm 0 0.5
VIN inps cm dc 0 ac 1
RINP inps inp 1k
RINN cm inn 1k
VCLK clk 0 0
VTRIMH trimh 0 {vdd}
VTRIML triml 0 0
XCOMP inp inn clk outp outn trimh triml triml triml vbp vdd 0 comparator
COUTP outp 0 3f
COUTN outn 0 3f
* latch input pair replica (bench), gates at the preamp output's common mode
ELATCH lcm 0 xcomp.p2p 0 1
VLATCH linp lcm dc 0 ac 1
XRTAIL rt 0 vdd vdd sg13_lv_pmos w=1u l=0.5u
XRP rx linp rt vdd sg13_lv_pmos w=2u l=0.5u
XRN ry lcm rt vdd sg13_lv_pmos w=2u l=0.5u
VRX rx 0 0.3
VRY ry 0 0.3
HOUT lout 0 poly(2) vrx vry 0 1k -1k
.control
op
let tail_vsd_mv = (v(vdd) - v(xcomp.p1s)) * 1000
echo "tail_vsd_mv = $&tail_vsd_mv"
let tint = 5e-15 * 0.4 / abs(i(vrx))
set band = "$&tint"
let latch_tint_ns = tint * 1e9
echo "latch_tint_ns = $&latch_tint_ns"
noise v(xcomp.p2p, xcomp.p2n) vin dec 20 100k 10g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let chain_out = integ(onoise_spectrum * onoise_spectrum)
let chain_in_uv = sqrt(chain_out[length(chain_out) - 1]) / gain * 1e6
echo "chain_gain = $&gain"
echo "chain_noise_uv = $&chain_in_uv"
set chain = "$&chain_in_uv"
set gain = "$&gain"
noise v(lout) vlatch dec 20 10meg 1g
setplot noise3
let density = inoise_spectrum[20]
let latch_uv = density * sqrt(1 / (2 * $band)) * 1e6
echo "latch_noise_uv = $&latch_uv"
let noise_uv = sqrt($chain^2 + (latch_uv / $gain)^2)
echo "noise_uv = $&noise_uv"
echo "note: noise_uv is an estimate from .noise (schematic), not a transient noise run"
.endc
