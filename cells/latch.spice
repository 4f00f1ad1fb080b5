* EUCSAR latch: PMOS-input StrongARM, NOR SR hold, 4-bit trim into its inputs
.subckt latch INP INN CLK OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 VBP VDD VSS
* clock inverter
XCKP CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XCKN CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* tail, on while CLK is high; l=0.5u keeps the pair near weak inversion at fast, where a
* minimum-length tail let the cross-coupled pairs' mismatch move the offset with the corner
XTL T CKB VDD VDD sg13_lv_pmos w=1u l=0.5u
* input pair: Y, the drain of the INN device, rises faster when INP > INN
* W*L 1 um2 each; the latch offset is divided by the preamp gain (about 19)
XM1 X INP T VDD sg13_lv_pmos w=2u l=0.5u
XM2 Y INN T VDD sg13_lv_pmos w=2u l=0.5u
* cross-coupled pairs; LP high means INP > INN
XM3 LN LP X VDD sg13_lv_pmos w=0.5u l=0.13u
XM4 LP LN Y VDD sg13_lv_pmos w=0.5u l=0.13u
XM5 LN LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM6 LP LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* reset to VSS while CLK is low
XR1 X CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR2 Y CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR3 LN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR4 LP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* SR hold: NOR pair, set by LP, reset by LN; both low during reset
XA1 A1 LN VDD VDD sg13_lv_pmos w=1u l=0.13u
XA2 Q QB A1 VDD sg13_lv_pmos w=1u l=0.13u
XA3 Q LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1 B1 LP VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2 QB Q B1 VDD sg13_lv_pmos w=1u l=0.13u
XB3 QB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB4 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* output inverters: OUTP = not QB = Q
XOP OUTP QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XON OUTP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOPN OUTN Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XONN OUTN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* trim: bit k is a stack of 2^(4-k) units on VBT (0.48 uA alone at tt), so it carries
* 2^k * 30 nA: 2^(4-k) - 1 shared units always on, then one unit into INP and one
* into INN, of which TRIMk turns one on by its gate (VBT on, VDD off). TRIMk high
* feeds INN (threshold up), low INP. The last units stay saturated with their
* drains on the inputs: steering by switches at the drains failed, as the strobe
* kicks the inputs up 0.2 V. The step at the comparator input is 2*30 nA/(A1*gm2),
* 0.41 mV at tt; VBT below makes the current follow gm2 rather than the PTAT unit.
XU3_1 M3 VBT VDD VDD sg13_lv_pmos w=1u l=2u
XU3P INP G3P M3 VDD sg13_lv_pmos w=1u l=2u
XU3N INN G3N M3 VDD sg13_lv_pmos w=1u l=2u
XU2_1 U2_1 VBT VDD VDD sg13_lv_pmos w=1u l=2u
XU2_2 U2_2 VBT U2_1 VDD sg13_lv_pmos w=1u l=2u
XU2_3 M2 VBT U2_2 VDD sg13_lv_pmos w=1u l=2u
XU2P INP G2P M2 VDD sg13_lv_pmos w=1u l=2u
XU2N INN G2N M2 VDD sg13_lv_pmos w=1u l=2u
XU1_1 U1_1 VBT VDD VDD sg13_lv_pmos w=1u l=2u
XU1_2 U1_2 VBT U1_1 VDD sg13_lv_pmos w=1u l=2u
XU1_3 U1_3 VBT U1_2 VDD sg13_lv_pmos w=1u l=2u
XU1_4 U1_4 VBT U1_3 VDD sg13_lv_pmos w=1u l=2u
XU1_5 U1_5 VBT U1_4 VDD sg13_lv_pmos w=1u l=2u
XU1_6 U1_6 VBT U1_5 VDD sg13_lv_pmos w=1u l=2u
XU1_7 M1 VBT U1_6 VDD sg13_lv_pmos w=1u l=2u
XU1P INP G1P M1 VDD sg13_lv_pmos w=1u l=2u
XU1N INN G1N M1 VDD sg13_lv_pmos w=1u l=2u
XU0_1 U0_1 VBT VDD VDD sg13_lv_pmos w=1u l=2u
XU0_2 U0_2 VBT U0_1 VDD sg13_lv_pmos w=1u l=2u
XU0_3 U0_3 VBT U0_2 VDD sg13_lv_pmos w=1u l=2u
XU0_4 U0_4 VBT U0_3 VDD sg13_lv_pmos w=1u l=2u
XU0_5 U0_5 VBT U0_4 VDD sg13_lv_pmos w=1u l=2u
XU0_6 U0_6 VBT U0_5 VDD sg13_lv_pmos w=1u l=2u
XU0_7 U0_7 VBT U0_6 VDD sg13_lv_pmos w=1u l=2u
XU0_8 U0_8 VBT U0_7 VDD sg13_lv_pmos w=1u l=2u
XU0_9 U0_9 VBT U0_8 VDD sg13_lv_pmos w=1u l=2u
XU0_10 U0_10 VBT U0_9 VDD sg13_lv_pmos w=1u l=2u
XU0_11 U0_11 VBT U0_10 VDD sg13_lv_pmos w=1u l=2u
XU0_12 U0_12 VBT U0_11 VDD sg13_lv_pmos w=1u l=2u
XU0_13 U0_13 VBT U0_12 VDD sg13_lv_pmos w=1u l=2u
XU0_14 U0_14 VBT U0_13 VDD sg13_lv_pmos w=1u l=2u
XU0_15 M0 VBT U0_14 VDD sg13_lv_pmos w=1u l=2u
XU0P INP G0P M0 VDD sg13_lv_pmos w=1u l=2u
XU0N INN G0N M0 VDD sg13_lv_pmos w=1u l=2u
* bit 3 gate switches
XG3PN G3P TB3 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG3PP G3P TRIM3 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG3PU G3P TB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG3NN G3N TRIM3 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG3NP G3N TB3 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG3NU G3N TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3P TB3 TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI3N TB3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 2 gate switches
XG2PN G2P TB2 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG2PP G2P TRIM2 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG2PU G2P TB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG2NN G2N TRIM2 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG2NP G2N TB2 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG2NU G2N TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 1 gate switches
XG1PN G1P TB1 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG1PP G1P TRIM1 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG1PU G1P TB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG1NN G1N TRIM1 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG1NP G1N TB1 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG1NU G1N TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 0 gate switches
XG0PN G0P TB0 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG0PP G0P TRIM0 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG0PU G0P TB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG0NN G0N TRIM0 VBT VSS sg13_lv_nmos w=0.3u l=0.13u
XG0NP G0N TB0 VBT VDD sg13_lv_pmos w=0.3u l=0.13u
XG0NU G0N TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* trim reference VBT: the units below carry a mix of the PTAT unit current and V_D/R, a
* diode voltage over an rppd string of the loads' kind. A PTAT trim current gives a step that
* grows with n Ut (-24 % at slow, +28 % at fast); about a quarter PTAT holds it within 5 %
* without mismatch and within 10 % for each of 30 mismatch samples.
* V_D/R is 0.53 of D's feed at tt, so the diode still carries 20 % of it at slow.
* D: 6 sub-units into the diode XTND, with R in parallel; XTNM copies the diode's share
XTB1_0 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB1_1 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB1_2 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB1_3 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB1_4 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB1_5 D VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTND D D VSS VSS sg13_lv_nmos w=2u l=8u
XTR0 D TR1 VSS rppd w=0.5u l=200u
XTR1 TR1 TR2 VSS rppd w=0.5u l=200u
XTR2 TR2 TR3 VSS rppd w=0.5u l=200u
XTR3 TR3 TR4 VSS rppd w=0.5u l=200u
XTR4 TR4 TR5 VSS rppd w=0.5u l=200u
XTR5 TR5 TR6 VSS rppd w=0.5u l=200u
XTR6 TR6 TR7 VSS rppd w=0.5u l=200u
XTR7 TR7 VSS VSS rppd w=0.5u l=200u
XTNM M D VSS VSS sg13_lv_nmos w=2u l=8u
* M: 7 sub-units less the diode's share, that is one sub-unit of PTAT plus V_D/R
XTB2_0 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_1 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_2 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_3 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_4 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_5 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
XTB2_6 M VBP VDD VDD sg13_lv_pmos w=0.5u l=6u
* long NMOS: the copy's drain sits 0.2 to 0.7 V above the diode's
XTNX M M VSS VSS sg13_lv_nmos w=2u l=8u
XTNY VBT M VSS VSS sg13_lv_nmos w=2u l=8u
XTPD VBT VBT VDD VDD sg13_lv_pmos w=1u l=2u
.ends
