EUCSAR CDAC settling and reference charge over a conversion
* Both CDAC sides with their samplers and the comparator input. The input,
* +0.3 V differential, converts to code 665; the bench applies that code's
* steps at the sequencer's times (one every 83.3 ns from 250 ns, reset at
* 1000 ns) through two-inverter logic drivers, for two conversions. Power is
* that of the second conversion, both sides.

VDDSOURCE vddsource 0 {vdd}
RVDDSOURCE vddsource vdd 1
VDDCSOURCE vddcsource 0 {vdd}
RVDDCSOURCE vddcsource vddc 1
VDDBSOURCE vddbsource 0 {vdd}
RVDDBSOURCE vddbsource vddb 1
VREFSOURCE vrefsource 0 {vref}
RVREFSOURCE vrefsource vref 1

* input, 200 ohm a side
VSOURCEP sourcep 0 {vref/2+0.15}
VSOURCEN sourcen 0 {vref/2-0.15}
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
VTRK trksource 0 pulse(0 {vdd} 0 0.2n 0.2n 166.4667n 1000n)
XTRK trksource trk vdd 0 logic_driver
VPDN7 pdn7source 0 pulse(0 {vdd} 250.0000n 0.2n 0.2n 749.8000n 1000n)
XPDN7 pdn7source pdn7 vdd 0 logic_driver
VNUP7 nup7source 0 pulse(0 {vdd} 250.0000n 0.2n 0.2n 749.8000n 1000n)
XNUP7 nup7source nup7 vdd 0 logic_driver
VNDN6 ndn6source 0 pulse(0 {vdd} 333.3333n 0.2n 0.2n 666.4667n 1000n)
XNDN6 ndn6source ndn6 vdd 0 logic_driver
VPUP6 pup6source 0 pulse(0 {vdd} 333.3333n 0.2n 0.2n 666.4667n 1000n)
XPUP6 pup6source pup6 vdd 0 logic_driver
VPDN5 pdn5source 0 pulse(0 {vdd} 416.6667n 0.2n 0.2n 583.1333n 1000n)
XPDN5 pdn5source pdn5 vdd 0 logic_driver
VNUP5 nup5source 0 pulse(0 {vdd} 416.6667n 0.2n 0.2n 583.1333n 1000n)
XNUP5 nup5source nup5 vdd 0 logic_driver
VNDN4 ndn4source 0 pulse(0 {vdd} 500.0000n 0.2n 0.2n 499.8000n 1000n)
XNDN4 ndn4source ndn4 vdd 0 logic_driver
VPUP4 pup4source 0 pulse(0 {vdd} 500.0000n 0.2n 0.2n 499.8000n 1000n)
XPUP4 pup4source pup4 vdd 0 logic_driver
VNDN3 ndn3source 0 pulse(0 {vdd} 583.3333n 0.2n 0.2n 416.4667n 1000n)
XNDN3 ndn3source ndn3 vdd 0 logic_driver
VPUP3 pup3source 0 pulse(0 {vdd} 583.3333n 0.2n 0.2n 416.4667n 1000n)
XPUP3 pup3source pup3 vdd 0 logic_driver
VPDN2 pdn2source 0 pulse(0 {vdd} 666.6667n 0.2n 0.2n 333.1333n 1000n)
XPDN2 pdn2source pdn2 vdd 0 logic_driver
VNUP2 nup2source 0 pulse(0 {vdd} 666.6667n 0.2n 0.2n 333.1333n 1000n)
XNUP2 nup2source nup2 vdd 0 logic_driver
VPDN1 pdn1source 0 pulse(0 {vdd} 750.0000n 0.2n 0.2n 249.8000n 1000n)
XPDN1 pdn1source pdn1 vdd 0 logic_driver
VNUP1 nup1source 0 pulse(0 {vdd} 750.0000n 0.2n 0.2n 249.8000n 1000n)
XNUP1 nup1source nup1 vdd 0 logic_driver
VNDN0 ndn0source 0 pulse(0 {vdd} 833.3333n 0.2n 0.2n 166.4667n 1000n)
XNDN0 ndn0source ndn0 vdd 0 logic_driver
VPUP0 pup0source 0 pulse(0 {vdd} 833.3333n 0.2n 0.2n 166.4667n 1000n)
XPUP0 pup0source pup0 vdd 0 logic_driver
VNDNU ndnusource 0 pulse(0 {vdd} 916.6667n 0.2n 0.2n 83.1333n 1000n)
XNDNU ndnusource ndnu vdd 0 logic_driver

XSAMPLEP vinp topp trk vddb 0 bootstrap
XSAMPLEN vinn topn trk vddb 0 bootstrap
XDACP topp vref vddc 0 pdn7 low pdn5 low low pdn2 pdn1 low low low pup6 low pup4 pup3 low low pup0 cdac
XDACN topn vref vddc 0 low ndn6 low ndn4 ndn3 low low ndn0 ndnu nup7 low nup5 low low nup2 nup1 low cdac
XCOMP topp topn low outp outn low low low low vbp vdd 0 comparator
XBIAS vbp vdd 0 bias
* wire load on VBP, about 150 um of Metal2 from the bias to the comparator
CWIREVBP vbp 0 20f
* wire loads, sampler to array and array to comparator
CWIRETOPP topp 0 5f
CWIRETOPN topn 0 5f

.control
save v(topp) v(topn) v(xdacp.v7) v(pdn7) v(vddsource) v(vrefsource) i(vrefsource) i(vddcsource) i(vddbsource)
tran 0.05n 2000n
meas tran vddv find v(vddsource) at=1n
meas tran vrefv find v(vrefsource) at=1n
let half = vddv / 2
let vd = v(topp) - v(topn)
meas tran tstep when v(pdn7)=half rise=2
meas tran vfinal find vd at=1320n
let t5 = tstep + 5n
let t25 = tstep + 2.5n
meas tran v5 find vd at=$&t5
meas tran v25 find vd at=$&t25
meas tran b5 find v(xdacp.v7) at=$&t5
meas tran b25 find v(xdacp.v7) at=$&t25
let settle_lsb = abs(v5 - vfinal) / (2 * vrefv / 1024)
let bottom_mv = abs(b5) * 1e3
let tau_ns = 2.5 / ln(abs(b25) / abs(b5))
meas tran qref integ i(vrefsource) from=1000n to=2000n
meas tran qddc integ i(vddcsource) from=1000n to=2000n
meas tran qddb integ i(vddbsource) from=1000n to=2000n
meas tran vres find vd at=1990n
let ref_uw = -qref * vrefv * 1e6 / 1u
let driver_uw = -qddc * vddv * 1e6 / 1u
let cdac_uw = ref_uw + driver_uw
let sampler_uw = -qddb * vddv * 1e6 / 1u
echo "settle_lsb = $&settle_lsb"
echo "bottom_mv = $&bottom_mv"
echo "bottom_tau_ns = $&tau_ns"
echo "cdac_uw = $&cdac_uw"
echo "reference_uw = $&ref_uw"
echo "driver_uw = $&driver_uw"
echo "bootstrap_uw = $&sampler_uw"
echo "residue_mv = $&vres"
.endc
.end
