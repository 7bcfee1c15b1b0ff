* caparray: top-to-bottom capacitance of every unit and every array group

* Drive each top plate with 1 V of AC around vref (vdd/2), where the amplifier
* holds its summing node, and hold every other net at AC ground, so that the
* current in a bottom plate's source is j w C of that group alone.

* unit capacitors
Xu4 u4t u4b mim_unit_4u0
Vu4t u4t 0 dc {vdd/2} ac 1
Vu4b u4b 0 0
Xu5 u5t u5b mim_unit_5u0
Vu5t u5t 0 dc {vdd/2} ac 1
Vu5b u5b 0 0
Xu7 u7t u7b mim_unit_7u0
Vu7t u7t 0 dc {vdd/2} ac 1
Vu7b u7b 0 0

* 2:2 pair
Xpair pt p_ca p_cb pd cap_array_pair
Vpt pt 0 dc {vdd/2} ac 1
Vp_ca p_ca 0 0
Vp_cb p_cb 0 0
Vpd pd 0 0

* 2:4:8:16:2 binary array
Xbin bt b_c2a b_c4 b_c8 b_c16 b_c2b bd cap_array_binary
Vbt bt 0 dc {vdd/2} ac 1
Vb_c2a b_c2a 0 0
Vb_c4 b_c4 0 0
Vb_c8 b_c8 0 0
Vb_c16 b_c16 0 0
Vb_c2b b_c2b 0 0
Vbd bd 0 0

* the PGA's 160 units at 5 um
Xpga gt g_ca g_cb g_cc g_cd g_cf8 g_cf4 g_cf2 g_cf1a g_cf1b gd cap_array_pga
Vgt gt 0 dc {vdd/2} ac 1
Vg_ca g_ca 0 0
Vg_cb g_cb 0 0
Vg_cc g_cc 0 0
Vg_cd g_cd 0 0
Vg_cf8 g_cf8 0 0
Vg_cf4 g_cf4 0 0
Vg_cf2 g_cf2 0 0
Vg_cf1a g_cf1a 0 0
Vg_cf1b g_cf1b 0 0
Vgd gd 0 0

* the PGA's 160 units at 7 um, the amplifier's array
Xpga7 st s_ca s_cb s_cc s_cd s_cf8 s_cf4 s_cf2 s_cf1a s_cf1b sd cap_array_pga_7u
Vst st 0 dc {vdd/2} ac 1
Vs_ca s_ca 0 0
Vs_cb s_cb 0 0
Vs_cc s_cc 0 0
Vs_cd s_cd 0 0
Vs_cf8 s_cf8 0 0
Vs_cf4 s_cf4 0 0
Vs_cf2 s_cf2 0 0
Vs_cf1a s_cf1a 0 0
Vs_cf1b s_cf1b 0 0
Vsd sd 0 0

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)

* print each capacitance in fF as cap_CELL__GROUP
let cap_mim_unit_4u0__unit = abs(imag(i(vu4b))) * scale
let cap_mim_unit_5u0__unit = abs(imag(i(vu5b))) * scale
let cap_mim_unit_7u0__unit = abs(imag(i(vu7b))) * scale
let cap_cap_array_pair__ca = abs(imag(i(vp_ca))) * scale
let cap_cap_array_pair__cb = abs(imag(i(vp_cb))) * scale
let cap_cap_array_binary__c2a = abs(imag(i(vb_c2a))) * scale
let cap_cap_array_binary__c4 = abs(imag(i(vb_c4))) * scale
let cap_cap_array_binary__c8 = abs(imag(i(vb_c8))) * scale
let cap_cap_array_binary__c16 = abs(imag(i(vb_c16))) * scale
let cap_cap_array_binary__c2b = abs(imag(i(vb_c2b))) * scale
let cap_cap_array_pga__ca = abs(imag(i(vg_ca))) * scale
let cap_cap_array_pga__cb = abs(imag(i(vg_cb))) * scale
let cap_cap_array_pga__cc = abs(imag(i(vg_cc))) * scale
let cap_cap_array_pga__cd = abs(imag(i(vg_cd))) * scale
let cap_cap_array_pga__cf8 = abs(imag(i(vg_cf8))) * scale
let cap_cap_array_pga__cf4 = abs(imag(i(vg_cf4))) * scale
let cap_cap_array_pga__cf2 = abs(imag(i(vg_cf2))) * scale
let cap_cap_array_pga__cf1a = abs(imag(i(vg_cf1a))) * scale
let cap_cap_array_pga__cf1b = abs(imag(i(vg_cf1b))) * scale
let cap_cap_array_pga_7u__ca = abs(imag(i(vs_ca))) * scale
let cap_cap_array_pga_7u__cb = abs(imag(i(vs_cb))) * scale
let cap_cap_array_pga_7u__cc = abs(imag(i(vs_cc))) * scale
let cap_cap_array_pga_7u__cd = abs(imag(i(vs_cd))) * scale
let cap_cap_array_pga_7u__cf8 = abs(imag(i(vs_cf8))) * scale
let cap_cap_array_pga_7u__cf4 = abs(imag(i(vs_cf4))) * scale
let cap_cap_array_pga_7u__cf2 = abs(imag(i(vs_cf2))) * scale
let cap_cap_array_pga_7u__cf1a = abs(imag(i(vs_cf1a))) * scale
let cap_cap_array_pga_7u__cf1b = abs(imag(i(vs_cf1b))) * scale
print cap_mim_unit_4u0__unit cap_mim_unit_5u0__unit cap_mim_unit_7u0__unit
print cap_cap_array_pair__ca cap_cap_array_pair__cb
print cap_cap_array_binary__c2a cap_cap_array_binary__c4 cap_cap_array_binary__c8
print cap_cap_array_binary__c16 cap_cap_array_binary__c2b
print cap_cap_array_pga__ca cap_cap_array_pga__cb cap_cap_array_pga__cc
print cap_cap_array_pga__cd cap_cap_array_pga__cf8 cap_cap_array_pga__cf4
print cap_cap_array_pga__cf2 cap_cap_array_pga__cf1a cap_cap_array_pga__cf1b
print cap_cap_array_pga_7u__ca cap_cap_array_pga_7u__cb cap_cap_array_pga_7u__cc
print cap_cap_array_pga_7u__cd cap_cap_array_pga_7u__cf8 cap_cap_array_pga_7u__cf4
print cap_cap_array_pga_7u__cf2 cap_cap_array_pga_7u__cf1a cap_cap_array_pga_7u__cf1b
.endc
.end
