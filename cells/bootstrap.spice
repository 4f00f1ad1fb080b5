* Input-tracking bootstrapped NMOS sampling switch, one a side
.subckt bootstrap VIN VOUT TRK VDD VSS
* clock: HOLD = not TRK, TRKI = TRK buffered, TRKD = TRKI delayed,
* BH = not (TRKI and TRKD): bottom plate held low until TRKD rises
XIHN HOLD TRK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XIHP HOLD TRK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XITN TRKI HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u
XITP TRKI HOLD VDD VDD sg13_lv_pmos w=2u l=0.13u
* delay pair, about 0.5 ns; the loads keep edge coupling off the slow nodes
XID1N HOLDD TRKI VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XID1P HOLDD TRKI VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XCD1 HOLDD VSS cap_cmim w=2u l=2u
XID2N TRKD HOLDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XID2P TRKD HOLDD VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XCD2 TRKD VSS cap_cmim w=2u l=2u
XBHN1 BH TRKI BHM VSS sg13_lv_nmos w=1u l=0.13u
XBHN2 BHM TRKD VSS VSS sg13_lv_nmos w=1u l=0.13u
XBHP1 BH TRKI VDD VDD sg13_lv_pmos w=1u l=0.13u
XBHP2 BH TRKD VDD VDD sg13_lv_pmos w=1u l=0.13u
* BH is half-driven while TRKI falls and B drops half a volt through XMB's overlap:
* about 14 fF keeps that kick within 60 mV of ground
XCBH BH VSS cap_cmim w=3u l=3u
* XN = not (TRKI or TRKD): X is lifted only once TRKD has fallen, and released with TRKI
XXN1 XN TRKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XXN2 XN TRKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XXP1 XN TRKI XNM VDD sg13_lv_pmos w=1u l=0.13u
XXP2 XNM TRKD VDD VDD sg13_lv_pmos w=1u l=0.13u
XCXN XN VSS cap_cmim w=2u l=2u

* sampling switch, two in series. In hold X is lifted to about VDD - Vt, so
* XS2 leaks only while the top plate itself is near 0 V. XS2 kept narrow for
* that leakage, XS1 wide for Ron (150..250 ohm over 0..1 V at slow). Their
* gate reaches VIN + VDD over a bulk at VSS only while the channel, at VIN,
* shields the oxide.
XS1 VIN G X VSS sg13_lv_nmos w=24u l=0.13u ng=12
XS2 X G VOUT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMX VDD XN X VSS sg13_lv_nmos w=0.5u l=0.13u
* damps the kick of the gate edges on X: as tracking starts, X floats near VDD - Vt
* with XMX's gate already low, and the rising gate lifts it until XS2 conducts;
* about 75 fF keeps it within 0.04 V above VDD (5 x 5 um let it reach 0.1 V above)
XCX X VSS cap_cmim w=7u l=7u

* bootstrap capacitor, about 1 pF, ten times the gate load
XCB T B cap_cmim w=26u l=26u
* precharge of T to VDD in hold (G low); off in track (G = T)
XMT T G VDD T sg13_lv_pmos w=1u l=0.13u
* bottom plate to VSS in hold and while the gate rises; wide, since the gate's
* charge, drawn from T in 0.2 ns, pushes B below ground by I times its Ron
XMB B BH VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* bottom plate to the input in track; weak (about 30 kOhm), so B and with it the
* gate rise over a few ns, no faster than the top plate follows a full-scale step:
* the gate never stands more than the boost above the top plate (oxide budget)
XMI VIN G B VSS sg13_lv_nmos w=0.15u l=1u
* T to the gate in track
XM4 G P T T sg13_lv_pmos w=4u l=0.13u ng=2
* P follows B in track (XN5 starts it, XN6 holds it at the input)
XN5 P TRKI B VSS sg13_lv_nmos w=0.5u l=0.13u
XN6 P G B VSS sg13_lv_nmos w=0.5u l=0.13u
* P to VDD in hold
XP7 P TRKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* damps the kick of TRKI on P
XCP P VSS cap_cmim w=2u l=2u
* gate discharge; XMC (gate at VDD) keeps XMD below VDD across its oxide
XMC G VDD Y VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD Y HOLD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends bootstrap
