EUCSAR capacitor array, one side: each switched group's capacitance to TOP
* TOP is driven with 1 V ac at 100 kHz over its 0.5 V common mode; every bottom plate sits where
* tracking leaves it (v-bank and C0 at VREF, g-bank at VSS), held by its own switch. Moving one
* group's switch moves that group's current, and no other, from the VREF source to VSS or back,
* so the change in the VREF source's current is the group's capacitance to TOP, with every
* wire that its bottom plate carries under TOP's metal. Z, tied to VSS, never moves, so it can't
* be told apart from the rest of TOP's load; the post script takes it at one LSB.
* A lone kit unit beside the array gives the unit's own capacitance.
* benches/cdac_weights_post.py turns the printed currents into weights and errors.

VDDSOURCE vdd 0 {vdd}
VREFSOURCE vref 0 {vref}
VTOP top 0 dc {vref/2} ac 1

* switch inputs, all low: tracking
VDN7 dn7 0 0
VDN6 dn6 0 0
VDN5 dn5 0 0
VDN4 dn4 0 0
VDN3 dn3 0 0
VDN2 dn2 0 0
VDN1 dn1 0 0
VDN0 dn0 0 0
VDNU dnu 0 0
VUP7 up7 0 0
VUP6 up6 0 0
VUP5 up5 0 0
VUP4 up4 0 0
VUP3 up3 0 0
VUP2 up2 0 0
VUP1 up1 0 0
VUP0 up0 0 0

XDUT top vref vdd 0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu up7 up6 up5 up4 up3 up2 up1 up0 cdac

* one kit unit, alone
XUNIT top unit cap_cmim w=2.0u l=2.0u
VUNIT unit 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let base = imag(i(vrefsource))
let unit = imag(i(vunit)) / omega
let total = -imag(i(vtop)) / omega - unit
echo "unit_f = $&unit"
echo "total_f = $&total"
foreach control dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu up7 up6 up5 up4 up3 up2 up1 up0
  alter v$control dc = $supply
  ac lin 1 100k 100k
  let moved = (imag(i(vrefsource)) - ac1.base) / (2 * pi * 100e3)
  echo "moved_$control = $&moved"
  alter v$control dc = 0
end
.endc
.end
