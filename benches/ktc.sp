* ktc: noise sampled on the amplifier's array through a closed reset switch

* The 16/32 um gate connects 8.6 pF (the 160-unit array and its wiring) to
* vref. The integrated noise on the array is kT/C whatever the switch's
* resistance, and it is frozen on the array when the switch opens.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vref ref 0 dc 0.9 ac 0
X1 ref array on vdd 0 tgate_16u
Carray array 0 8.6p

.control
noise v(array) Vref dec 40 1 1e12
setplot noise2
let ktc_uv = sqrt(onoise_total^2) * 1e6
print ktc_uv
.endc
.end
