# bootstrap: the hold node kicked above VDD on the first tracking edge

Seen: the oxide bench at ff, 1.08 V, 85 C read 97.93 mV on the schematic (commit f789f5f,
`signoff sim signoff/bootstrap.toml oxide --corner fast --at vdd=1.08 --schematic`), 2 mV
inside its 100 mV row. The post names XMX (N side, gate to source) at 100.50 ns, the first
tracking edge, with VINN at vref and the top plate started at vref/2 by the deck's `.ic`.

Cause: in hold XMX lifts X, the node between XS1 and XS2, to about VDD - Vt (0.98 V here).
XN, XMX's gate, falls with TRKI as tracking starts, and only then does the gate G rise. While
G climbs from 0 V, X floats: XS1 stays off until G passes VIN + Vt and XS2 until G passes the
top plate + Vt (0.85 V with the top plate at 0.5 V). Through the two switches' gate overlap,
G's rise lifted X by 0.2 V, to 1.180 V, against XN already at 0 V. The later edges start with
the top plate at 0 V or 1 V and the input at the other end, so one switch conducts early and
X stays lower. The 77.0 mV of "EUCSAR crossings and overload", with the top plates at the
operating point's level, was not rerun here.

Fix: XCX, which damps X, from 5 x 5 um to 7 x 7 um (about 75 fF). Same command, the cell's wire
estimates still in: 6 x 6 um gave 55.57 mV (still XMX), 7 x 7 um 67.09 mV, where the worst is
the delay inverter XID2N's own edge and XMX stays under 26 mV (X peaks at 1.105 V). On the drawn
sampler (extracted, commit 72bdf5c) X peaks at 1.114 V on that edge with 7 x 7 um and reached
1.172 V with 5 x 5 um, when only XN's slower fall on its drawn wiring (0.13 V left on it at
that moment) kept XMX's oxide within VDD.

Cost: the sampler bench at slow on the schematic (`signoff sim signoff/eucsar.toml sampler
--corner slow --schematic`) read sfdr_db 103.88 and aperture_ns -1.6754 before (commit f789f5f)
and 104.04 and -1.6776 after (this change with the wire estimates removed). 24 um2 more MIM.
