* pair_offset: input offset voltage of each differential pair

* Each nfet pair carries 300 nA a side from an ideal tail of 600 nA, with g_b
* at 0.9 V and d_b held at 1.2 V. The a side is fed from an ideal 300 nA
* source, and a gain of 1000 from d_a to g_a sets g_a so that d_a also sits at
* 1.2 V. Both sides then carry equal currents at equal drain voltages, and the
* input offset is v(g_a) - v(g_b). Each pfet pair is the mirror image, with
* its tail from vdd, g_b at 0.6 V, its drains at 0.3 V and its well on vdd.
* The gates sit lower than the nfet pairs' gates, because the long pfets need
* about 0.9 V of gate drive and the tail would otherwise have no headroom.
* The same loop sign holds, because a higher g_a lowers the pfet current.
.param ibias = 300n
.param loop = 1000
Vdd vdd 0 {vdd}
Vcm cm 0 0.9
Vdrain dh 0 1.2
Vcmp cmp 0 0.6
Vdrainp dl 0 0.3

* diff_pair_n_2u
Itail2 s2 0 {2*ibias}
Ia2 vdd da2 {ibias}
Ea2 ga2 cm da2 dh {loop}
X2 da2 dh ga2 cm s2 0 diff_pair_n_2u

* diff_pair_n_4u
Itail4 s4 0 {2*ibias}
Ia4 vdd da4 {ibias}
Ea4 ga4 cm da4 dh {loop}
X4 da4 dh ga4 cm s4 0 diff_pair_n_4u

* diff_pair_n_12u
Itail12 s12 0 {2*ibias}
Ia12 vdd da12 {ibias}
Ea12 ga12 cm da12 dh {loop}
X12 da12 dh ga12 cm s12 0 diff_pair_n_12u

* diff_pair_p_2u
Itailp2 vdd sp2 {2*ibias}
Iap2 dap2 0 {ibias}
Eap2 gap2 cmp dap2 dl {loop}
Xp2 dap2 dl gap2 cmp sp2 vdd diff_pair_p_2u

* diff_pair_p_4u
Itailp4 vdd sp4 {2*ibias}
Iap4 dap4 0 {ibias}
Eap4 gap4 cmp dap4 dl {loop}
Xp4 dap4 dl gap4 cmp sp4 vdd diff_pair_p_4u

* diff_pair_p_12u
Itailp12 vdd sp12 {2*ibias}
Iap12 dap12 0 {ibias}
Eap12 gap12 cmp dap12 dl {loop}
Xp12 dap12 dl gap12 cmp sp12 vdd diff_pair_p_12u

.nodeset v(da2)=1.2 v(da4)=1.2 v(da12)=1.2 v(dap2)=0.3 v(dap4)=0.3 v(dap12)=0.3

.control
op
let vos_mv_diff_pair_n_2u = (v(ga2) - v(cm)) * 1000
let vos_mv_diff_pair_n_4u = (v(ga4) - v(cm)) * 1000
let vos_mv_diff_pair_n_12u = (v(ga12) - v(cm)) * 1000
let vos_mv_diff_pair_p_2u = (v(gap2) - v(cmp)) * 1000
let vos_mv_diff_pair_p_4u = (v(gap4) - v(cmp)) * 1000
let vos_mv_diff_pair_p_12u = (v(gap12) - v(cmp)) * 1000
print vos_mv_diff_pair_n_2u vos_mv_diff_pair_n_4u vos_mv_diff_pair_n_12u
print vos_mv_diff_pair_p_2u vos_mv_diff_pair_p_4u vos_mv_diff_pair_p_12u
.endc
.end
