* tgate: on-resistance from 0 V to vdd and off-state current of each transmission gate

* Sweep both terminals of each gate together with 1 mV between them. The
* unit sweep of vs is scaled to the corner's supply by the E sources, and the
* on-resistance is also read at vref (0.9 V), where the amplifier's switches sit.
.param step = 1m

* Lower gmin, because the default 1e-12 S across every junction of the 16 um
* gate adds about 9 pA to the current of its b terminal.
.option gmin=1e-15
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vs s 0 dc 0

* on-resistance benches
E1 a1 0 s 0 {vdd}
V1 b1 a1 {step}
X1 a1 b1 on vdd 0 tgate_1u
E4 a4 0 s 0 {vdd}
V4 b4 a4 {step}
X4 a4 b4 on vdd 0 tgate_4u
E16 a16 0 s 0 {vdd}
V16 b16 a16 {step}
X16 a16 b16 on vdd 0 tgate_16u

* off-current benches: switch off, b at vdd/2 - 0.1 V above vss. In XL the a
* terminal is 100 mV above b, in XZ it is at b's voltage, so no current crosses
* XZ. The junction and GIDL currents of b are the same in both and drop out of
* the difference of their b currents, which is the current from a to b. Node b
* is the deck's ground here: with b 0.71 V above ground, ngspice's branch
* currents carried up to about 1e-17 A of rounding, more than the current
* through the switch.
Vlvss lvss 0 {0.1 - vdd/2}
Vlvdd lvdd 0 {vdd/2 + 0.1}
Vla la 0 0.1
Vza za 0 0
Vlb1 lb1 0 0
XL1 la lb1 lvss lvdd lvss tgate_1u
Vzb1 zb1 0 0
XZ1 za zb1 lvss lvdd lvss tgate_1u
Vlb4 lb4 0 0
XL4 la lb4 lvss lvdd lvss tgate_4u
Vzb4 zb4 0 0
XZ4 za zb4 lvss lvdd lvss tgate_4u
Vlb16 lb16 0 0
XL16 la lb16 lvss lvdd lvss tgate_16u
Vzb16 zb16 0 0
XZ16 za zb16 lvss lvdd lvss tgate_16u

.control
dc Vs 0 1 0.01
let r1 = 1m / abs(i(v1))
let r4 = 1m / abs(i(v4))
let r16 = 1m / abs(i(v16))
meas dc ron_max_tgate_1u max r1
meas dc ron_max_tgate_4u max r4
meas dc ron_max_tgate_16u max r16
meas dc ron_vref_tgate_1u find r1 when v(a1)=0.9
meas dc ron_vref_tgate_4u find r4 when v(a4)=0.9
meas dc ron_vref_tgate_16u find r16 when v(a16)=0.9
* current into each b source from its gate, positive from a to b
let leak_pa_tgate_1u = (i(vlb1)[0] - i(vzb1)[0]) * 1e12
let leak_pa_tgate_4u = (i(vlb4)[0] - i(vzb4)[0]) * 1e12
let leak_pa_tgate_16u = (i(vlb16)[0] - i(vzb16)[0]) * 1e12
* Take 1e-12 of b's own current as the resolution of each difference, about
* 4500 steps of double precision. At -40 C, where the channel currents are
* below 1e-29 A, the differences came out 10 to 200 steps from zero.
let leak_floor_pa_tgate_1u = abs(i(vzb1)[0]) * 1e12 * 1e-12
let leak_floor_pa_tgate_4u = abs(i(vzb4)[0]) * 1e12 * 1e-12
let leak_floor_pa_tgate_16u = abs(i(vzb16)[0]) * 1e12 * 1e-12
print ron_max_tgate_1u ron_max_tgate_4u ron_max_tgate_16u
print ron_vref_tgate_1u ron_vref_tgate_4u ron_vref_tgate_16u
print leak_pa_tgate_1u leak_pa_tgate_4u leak_pa_tgate_16u
print leak_floor_pa_tgate_1u leak_floor_pa_tgate_4u leak_floor_pa_tgate_16u
* size of the junction and GIDL leakage of b, which a floating node on b sees
let junction_pa_tgate_1u = abs(i(vzb1)[0]) * 1e12
let junction_pa_tgate_4u = abs(i(vzb4)[0]) * 1e12
let junction_pa_tgate_16u = abs(i(vzb16)[0]) * 1e12
print junction_pa_tgate_1u junction_pa_tgate_4u junction_pa_tgate_16u
.endc
.end
