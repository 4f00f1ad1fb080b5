EUCSAR bias start-up from supply ramps of 1 us and 1 ms
* The bias drives its consumers, the comparator, and one measured unit into an NMOS diode.
* The supply ramps from 0 through 5 ohm.
.param trise=1u vfrac=0

* supply
VSUP SUP 0 PWL(0 {vfrac*vdd} {trise} {vdd})
RSUP SUP VDD 5
* ammeter in the bias cell's own supply
VIB VDD VDDB 0
XB VBP VDDB 0 bias
* wire load on VBP, about 150 um of Metal2 from the bias to the comparator
CWIREVBP VBP 0 20f

* measured unit into an NMOS diode (trim-mirror stand-in)
XU DU VBP VDD VDD sg13_lv_pmos w=1u l=2u
VM DU DL 0
XDL DL DL 0 0 sg13_lv_nmos w=1u l=2u

* input common mode 0.5 V from the bench reference
VCM CMS 0 0.5
RCM CMS CM 1k

* the comparator: both preamp tails, the latch's trim units and the PRST delay;
* clock low and trim code 1000 (mid range), as before the first strobe
XCMP CM CM 0 OUTP OUTN VDD 0 0 0 VBP VDD 0 comparator

.control
set wr_singlescale
set wr_vecnames
* operating point at the final supply
alterparam vfrac=1
reset
op
let ibias = i(vm)
let isupply_ua = 1e6*i(vib)
echo "vbp_v = $&v(vbp)"
let ibias_ua = 1e6*ibias
echo "ibias_ua = $&ibias_ua"
echo "bias_supply_ua = $&isupply_ua"
* 1 us ramp
alterparam vfrac=0
alterparam trise=1u
reset
save v(vdd) i(vm)
tran 2n 21u 0 20n
wrdata startup_fast.txt v(vdd) i(vm)
* 1 ms ramp
alterparam trise=1m
reset
save v(vdd) i(vm)
tran 10n 1.02m 0 0.5u
wrdata startup_slow.txt v(vdd) i(vm)
.endc
.end
