* tgate: on-resistance from 0 V to vdd and off-state leakage of each transmission gate

* Sweep both terminals of each gate together with 1 mV between them. The
* unit sweep of vs is scaled to the corner's supply by the E sources, and the
* on-resistance is also read at vref (0.9 V), where the amplifier's switches sit.
.param step = 1m

* Lower gmin, because the default 1e-12 S across every junction of the 16 um
* gate reads as about 9 pA of leakage that the devices do not have.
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

* leakage benches: switch off, 100 mV across it around vdd/2
Vla1 la1 0 {vdd/2}
Vlb1 lb1 0 {vdd/2 - 0.1}
XL1 la1 lb1 off vdd 0 tgate_1u
Vla4 la4 0 {vdd/2}
Vlb4 lb4 0 {vdd/2 - 0.1}
XL4 la4 lb4 off vdd 0 tgate_4u
Vla16 la16 0 {vdd/2}
Vlb16 lb16 0 {vdd/2 - 0.1}
XL16 la16 lb16 off vdd 0 tgate_16u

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
let leak_pa_tgate_1u = abs(i(vlb1)[0]) * 1e12
let leak_pa_tgate_4u = abs(i(vlb4)[0]) * 1e12
let leak_pa_tgate_16u = abs(i(vlb16)[0]) * 1e12
print ron_max_tgate_1u ron_max_tgate_4u ron_max_tgate_16u
print ron_vref_tgate_1u ron_vref_tgate_4u ron_vref_tgate_16u
print leak_pa_tgate_1u leak_pa_tgate_4u leak_pa_tgate_16u
.endc
.end
