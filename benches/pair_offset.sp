* pair_offset: input offset voltage of each nfet differential pair

* Each pair carries 300 nA a side from an ideal tail of 600 nA, with g_b at
* 0.9 V and d_b held at 1.2 V. The a side is fed from an ideal 300 nA source,
* and a gain of 1000 from d_a to g_a sets g_a so that d_a also sits at 1.2 V.
* Both sides then carry equal currents at equal drain voltages, and the input
* offset is v(g_a) - v(g_b).
.param ibias = 300n
.param loop = 1000
Vdd vdd 0 {vdd}
Vcm cm 0 0.9
Vdrain dh 0 1.2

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

.nodeset v(da2)=1.2 v(da4)=1.2 v(da12)=1.2

.control
op
let vos_mv_diff_pair_n_2u = (v(ga2) - v(cm)) * 1000
let vos_mv_diff_pair_n_4u = (v(ga4) - v(cm)) * 1000
let vos_mv_diff_pair_n_12u = (v(ga12) - v(cm)) * 1000
print vos_mv_diff_pair_n_2u vos_mv_diff_pair_n_4u vos_mv_diff_pair_n_12u
.endc
.end
