* EUCSAR bias: weak-inversion beta multiplier with start-up, gives VBP for 0.5 uA a unit
* Core: I = Ut*ln(K)/R_B with K = 8; the bulk of XN2 is at VSS, so n drops out of I.
* Loop gain at the operating point gm2/(gm1*(1 + gms2*R_B)) = 1/(1 + ln 8) = 0.32 in weak
* inversion; 0.34 at tt, slow and fast from the schematic's .op (device probes, which the
* extracted netlist's renumbered devices do not have).
* The kit's MOS subcircuit computes as/ad/ps/pd when they are not given.
.subckt bias VBP VDD VSS
* PMOS mirror, the reference unit itself
XP3 VBP VBP VDD VDD sg13_lv_pmos w=1u l=2u
XP4 VC VBP VDD VDD sg13_lv_pmos w=1u l=2u
* NMOS unit 4u x 1u: weak inversion at 0.25 uA, and a light gate load on VN for a fast start
* diode stack: cascode unit over M1 (2 units)
XC1 VC VC VN VSS sg13_lv_nmos w=4u l=1u
XN1a VN VN VSS VSS sg13_lv_nmos w=4u l=1u
XN1b VN VN VSS VSS sg13_lv_nmos w=4u l=1u
* The weak-inversion NMOS output conductance is high (about 100 %/V of drain voltage at l=1u), so
* XC2 (4 units against XC1's one) holds M2's drain near VN and takes the supply off M2.
XC2a VBP VC D2 VSS sg13_lv_nmos w=4u l=1u
XC2b VBP VC D2 VSS sg13_lv_nmos w=4u l=1u
XC2c VBP VC D2 VSS sg13_lv_nmos w=4u l=1u
XC2d VBP VC D2 VSS sg13_lv_nmos w=4u l=1u
* M2: K = 8 times M1, 16 units
XN2a D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2b D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2c D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2d D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2e D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2f D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2g D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2h D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2i D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2j D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2k D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2l D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2m D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2n D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2o D2 VN VS VSS sg13_lv_nmos w=4u l=1u
XN2p D2 VN VS VSS sg13_lv_nmos w=4u l=1u
* R_B: rppd like the preamp loads, 10 segments of 1u x 46u, about 119 kohm at tt
XRa VS R1 VSS rppd w=1u l=46u
XRb R1 R2 VSS rppd w=1u l=46u
XRc R2 R3 VSS rppd w=1u l=46u
XRd R3 R4 VSS rppd w=1u l=46u
XRe R4 R5 VSS rppd w=1u l=46u
XRf R5 R6 VSS rppd w=1u l=46u
XRg R6 R7 VSS rppd w=1u l=46u
XRh R7 R8 VSS rppd w=1u l=46u
XRi R8 R9 VSS rppd w=1u l=46u
XRj R9 VSS VSS rppd w=1u l=46u
* start-up: XSP always on (57 nA at tt), XSD holds X low once VN is up,
* XSS pulls VBP down while the core carries no current; at the operating point its
* source sits V_R above its gate, so it leaks nothing into VBP
XSP X VSS VDD VDD sg13_lv_pmos w=0.15u l=100u
XSD X VN VSS VSS sg13_lv_nmos w=4u l=1u
XSS VBP X VS VSS sg13_lv_nmos w=0.5u l=2u
* XSP's channel draws charge out of X while a fast ramp rises; XCK (about 0.1 pF) lifts X
* with the supply instead, so the core starts during a 1 us ramp and not after it
XCK X VDD cap_cmim w=8u l=8u
* VBP's wire to the comparator (about 20 fF) is the top's: cells/eucsar.spice and the benches
.ends
