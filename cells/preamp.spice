* EUCSAR preamp: PMOS pair, rppd loads, outputs shorted while PRST is high
* Defaults are preamp 1's sizes; the comparator passes preamp 2's.
.subckt preamp INP INN OUTP OUTN S NW PRST VBP VDD VSS wp=56u lp=0.3u ngp=8 nt=8 lr=38u
* tail: nt units of the bias reference (1u/2u, 0.5 uA each at VBP)
XT S VBP VDD VDD sg13_lv_pmos w={nt*1u} l=2u ng={nt}
* pair, n-well NW; OUTP is the drain of the INN device
* preamp 1: 56u/0.3u, IC 0.02..0.03 at 2 uA, W*L 16.8 um2 for offset;
* fingers of 7 um at most (the model misbehaves on much wider ones)
* NW: preamp 1's well is at VDD, not at S: its gates are the floating top plates, and
* with the well at S a device the sampled vd turns off sees its gate up to
* 0.6 V above its well (accumulation), while the device it turns on follows
* the lower input until its drain, held at I*R_L, pins S (triode at fast).
* Both give the gate charge against vd a cubic: 2.0, 1.6 and 4.6 mV at 1 V on
* the residue at tt, slow, fast; with the well at VDD -0.6, -0.1 and -0.9 mV.
* The body effect costs about 0.1 V of tail headroom. Preamp 2's gates are
* driven, so its well stays at its source S.
XP1 OUTN INP S NW sg13_lv_pmos w={wp} l={lp} ng={ngp}
XP2 OUTP INN S NW sg13_lv_pmos w={wp} l={lp} ng={ngp}
* loads: four rppd legs of 0.5u x lr each (R_L about 4*lr/0.5u*260 ohm)
XRP1 OUTP RP1 VSS rppd w=0.5u l={lr}
XRP2 RP1 RP2 VSS rppd w=0.5u l={lr}
XRP3 RP2 RP3 VSS rppd w=0.5u l={lr}
XRP4 RP3 VSS VSS rppd w=0.5u l={lr}
XRN1 OUTN RN1 VSS rppd w=0.5u l={lr}
XRN2 RN1 RN2 VSS rppd w=0.5u l={lr}
XRN3 RN2 RN3 VSS rppd w=0.5u l={lr}
XRN4 RN3 VSS VSS rppd w=0.5u l={lr}
* output short, outputs near 0.2 V so an NMOS alone is well on
XS OUTP PRST OUTN VSS sg13_lv_nmos w=1u l=0.13u
.ends
