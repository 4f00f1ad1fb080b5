* EUCSAR comparator: preamp 1 -> preamp 2 -> latch, and the PRST delay
.subckt comparator INP INN CLK OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 VBP VDD VSS
XPRE1 INP INN P1P P1N P1S VDD PRST VBP VDD VSS preamp wp=56u lp=0.3u ngp=8 nt=8 lr=38u
* neutralisation of preamp 1's pair. Each input holds Cgd (about 20 fF) to the
* opposite output, whose swing (+-0.16 V at tt while the sampled residue steers
* the pair, 0 once PRST shorts the outputs) moved 2 fC on the floating top plate,
* 1 LSB at the later decisions. A cap of the same size from each input to the
* output on its own side makes an input's charge follow the output common mode,
* which the resistor loads hold fixed. 3.7u x 3.7u (21 fF) splits the corner
* spread of Cgd: -0.03, -0.10, +0.13 LSB left at tt, slow, fast (1.0, 0.7, 1.3
* LSB without). PLUS, the side of low parasitic, on the output that sets the
* bandwidth; the bottom plate's parasitic goes to the 3.3 pF top plate.
XCNP P1P INP cap_cmim w=3.7u l=3.7u
XCNN P1N INN cap_cmim w=3.7u l=3.7u
* preamp 2: its offset is divided by preamp 1's gain, so a small pair keeps
* preamp 1's load low; its 2.5 uA tail sets the trim step with the trim units
XPRE2 P1P P1N P2P P2N P2S P2S PRST VBP VDD VSS preamp wp=8u lp=0.4u ngp=2 nt=5 lr=66u
XLATCH P2P P2N CLK OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 VBP VDD VSS latch
XDELAY CLK PRST VBP VDD VSS prst_delay
* wires: drawn in layout/comparator.py and extracted, so no estimated loads here
.ends

* PRST = CLK delayed on both edges. A charges from three reference units (1.5 uA,
* PTAT) after CLK rises and sets the SR pair; B does the same after CLK falls and
* resets it. Nothing draws current at rest. The drawn nodes A and B carry 10 and
* 12.5 fF of wiring besides their 3 fF caps, so three units (one gave 31 ns at
* slow on the extracted netlist) give 12.4 ns at slow and 4.97 ns at fast from
* CLK falling to PRST falling: the DAC's 5 ns at fast sets the count. The slow/fast
* ratio (2.5) leaves the preamps 29.3 ns at slow. On the schematic alone the
* delay is a third to a quarter of the drawn one.
.subckt prst_delay CLK PRST VBP VDD VSS
XIB1P CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB1N CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIB2P CKD CKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XIB2N CKD CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* A: slow rise after CLK rises
XAS AS VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=3
XAP A CKB AS VDD sg13_lv_pmos w=0.5u l=0.13u
XAN A CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCA A VSS cap_cmim w=1.4u l=1.4u
* B: slow rise after CLK falls
XBS BS VBP VDD VDD sg13_lv_pmos w=3u l=2u ng=3
XBP B CKD BS VDD sg13_lv_pmos w=0.5u l=0.13u
XBN B CKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCB B VSS cap_cmim w=1.4u l=1.4u
* weak inverters: A and B ramp slowly, long devices keep the crowbar small
XAIP AN A VDD VDD sg13_lv_pmos w=0.15u l=1u
XAIN AN A VSS VSS sg13_lv_nmos w=0.15u l=1u
XBIP BN B VDD VDD sg13_lv_pmos w=0.15u l=1u
XBIN BN B VSS VSS sg13_lv_nmos w=0.15u l=1u
* SR pair: Q = nand(AN, QB), QB = nand(BN, Q); AN low sets, BN low resets
XQ1 Q AN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQ2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQ3 Q AN Q1 VSS sg13_lv_nmos w=0.5u l=0.13u
XQ4 Q1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQB1 QB BN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQB2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQB3 QB BN QB1 VSS sg13_lv_nmos w=0.5u l=0.13u
XQB4 QB1 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* driver, PRST = not QB
XDP PRST QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN PRST QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
