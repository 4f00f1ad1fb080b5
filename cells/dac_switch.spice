* CDAC bottom-plate switches: VREF/VSS inverter with its buffer, sized by group
* OUT is the group's bottom plate. wn, wp, ng: final inverter; the buffer is
* sized for it (about 1/4). The PMOS gate sits 0.08..0.32 V above VREF when off.

* v-bank: IN (DNk) high pulls OUT to VSS, else VREF
.subckt dac_switch_v IN OUT VREF VDD VSS wn=1u wp=3u ng=1 wbn=0.3u wbp=0.6u
* buffer, two inverters
XB1N INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P INB IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2N D INB VSS VSS sg13_lv_nmos w={wbn} l=0.13u
XB2P D INB VDD VDD sg13_lv_pmos w={wbp} l=0.13u
* final inverter, VREF to VSS
XON OUT D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XOP OUT D VREF VREF sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends dac_switch_v

* g-bank: IN (UPk) high pulls OUT to VREF, else VSS
.subckt dac_switch_g IN OUT VREF VDD VSS wn=1u wp=3u ng=1 wbn=0.3u wbp=0.6u
* buffer, one inverter
XB2N D IN VSS VSS sg13_lv_nmos w={wbn} l=0.13u
XB2P D IN VDD VDD sg13_lv_pmos w={wbp} l=0.13u
* final inverter, VREF to VSS
XON OUT D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XOP OUT D VREF VREF sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends dac_switch_g
