* One CDAC side: the 512-unit array and its bottom-plate switches
.subckt cdac TOP VREF VDD VSS DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DNU
+ UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
XARRAY TOP V7 V6 V5 V4 V3 V2 V1 V0 G7 G6 G5 G4 G3 G2 G1 G0 C0 VSS cdac_array
* switch sizes scale with the group down to 16 units; tau about 0.5 ns at slow on 128
* v-bank
XSV7 DN7 V7 VREF VDD VSS dac_switch_v wn=2u wp=6u ng=2 wbn=0.6u wbp=1.2u
XSV6 DN6 V6 VREF VDD VSS dac_switch_v wn=1u wp=3u ng=1 wbn=0.3u wbp=0.6u
XSV5 DN5 V5 VREF VDD VSS dac_switch_v wn=0.5u wp=1.5u ng=1 wbn=0.3u wbp=0.6u
XSV4 DN4 V4 VREF VDD VSS dac_switch_v wn=0.3u wp=0.8u ng=1 wbn=0.2u wbp=0.4u
XSV3 DN3 V3 VREF VDD VSS dac_switch_v wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSV2 DN2 V2 VREF VDD VSS dac_switch_v wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSV1 DN1 V1 VREF VDD VSS dac_switch_v wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSV0 DN0 V0 VREF VDD VSS dac_switch_v wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
* g-bank
XSG7 UP7 G7 VREF VDD VSS dac_switch_g wn=2u wp=6u ng=2 wbn=0.6u wbp=1.2u
XSG6 UP6 G6 VREF VDD VSS dac_switch_g wn=1u wp=3u ng=1 wbn=0.3u wbp=0.6u
XSG5 UP5 G5 VREF VDD VSS dac_switch_g wn=0.5u wp=1.5u ng=1 wbn=0.3u wbp=0.6u
XSG4 UP4 G4 VREF VDD VSS dac_switch_g wn=0.3u wp=0.8u ng=1 wbn=0.2u wbp=0.4u
XSG3 UP3 G3 VREF VDD VSS dac_switch_g wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSG2 UP2 G2 VREF VDD VSS dac_switch_g wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSG1 UP1 G1 VREF VDD VSS dac_switch_g wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
XSG0 UP0 G0 VREF VDD VSS dac_switch_g wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
* C0, v-bank kind
XSC0 DNU C0 VREF VDD VSS dac_switch_v wn=0.2u wp=0.5u ng=1 wbn=0.2u wbp=0.4u
.ends cdac
