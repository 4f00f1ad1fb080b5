* EUCSAR top: two samplers, two CDAC sides, the comparator and its bias
.subckt eucsar VINP VINN VREF VDD VSS TRK CLKC OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0
+ PDN7 PDN6 PDN5 PDN4 PDN3 PDN2 PDN1 PDN0 PDNU PUP7 PUP6 PUP5 PUP4 PUP3 PUP2 PUP1 PUP0
+ NDN7 NDN6 NDN5 NDN4 NDN3 NDN2 NDN1 NDN0 NDNU NUP7 NUP6 NUP5 NUP4 NUP3 NUP2 NUP1 NUP0

* samplers
XSAMPLEP VINP TOPP TRK VDD VSS bootstrap
XSAMPLEN VINN TOPN TRK VDD VSS bootstrap

* capacitor arrays
XDACP TOPP VREF VDD VSS PDN7 PDN6 PDN5 PDN4 PDN3 PDN2 PDN1 PDN0 PDNU
+ PUP7 PUP6 PUP5 PUP4 PUP3 PUP2 PUP1 PUP0 cdac
XDACN TOPN VREF VDD VSS NDN7 NDN6 NDN5 NDN4 NDN3 NDN2 NDN1 NDN0 NDNU
+ NUP7 NUP6 NUP5 NUP4 NUP3 NUP2 NUP1 NUP0 cdac

* comparator and bias
XCOMP TOPP TOPN CLKC OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 VBP VDD VSS comparator
XBIAS VBP VDD VSS bias

* wire loads, sampler to array, array to comparator, bias to comparator (about 150 um of Metal2)
CWIRETOPP TOPP VSS 5f
CWIRETOPN TOPN VSS 5f
CWIREVBP VBP VSS 20f
.ends
