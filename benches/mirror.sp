* mirror: output and reference current of every current mirror

* Push 1 uA (the amplifier's bias input) into each nfet reference and draw
* 1 uA out of each pfet reference. Hold each output drain at its reference's
* drain voltage with an E source, so that the two sides see the same drain
* voltage and only the ratio is left. Every current is read so that it prints
* positive.
.option gmin=1e-15
Vdd vdd 0 {vdd}

* 1:1 mirror
I1 vdd r1 1u
Vref1 r1 dref1 0
E1 o1 0 dref1 0 1
Vout1 o1 dout1 0
X1 dref1 dout1 0 mirror_n_1to1

* 1:2 mirror
I2 vdd r2 1u
Vref2 r2 dref2 0
E2 o2 0 dref2 0 1
Vout2 o2 dout2 0
X2 dref2 dout2 0 mirror_n_1to2

* 1:4 mirror
I4 vdd r4 1u
Vref4 r4 dref4 0
E4 o4 0 dref4 0 1
Vout4 o4 dout4 0
X4 dref4 dout4 0 mirror_n_1to4

* 1:1 pfet mirror
Ip1 rp1 0 1u
Vrefp1 drefp1 rp1 0
Ep1 op1 0 drefp1 0 1
Voutp1 doutp1 op1 0
Xp1 drefp1 doutp1 vdd mirror_p_1to1

* 1:2 pfet mirror
Ip2 rp2 0 1u
Vrefp2 drefp2 rp2 0
Ep2 op2 0 drefp2 0 1
Voutp2 doutp2 op2 0
Xp2 drefp2 doutp2 vdd mirror_p_1to2

* 1:4 pfet mirror
Ip4 rp4 0 1u
Vrefp4 drefp4 rp4 0
Ep4 op4 0 drefp4 0 1
Voutp4 doutp4 op4 0
Xp4 drefp4 doutp4 vdd mirror_p_1to4

.control
op
let iref_mirror_n_1to1 = i(vref1)
let iout_mirror_n_1to1 = i(vout1)
let iref_mirror_n_1to2 = i(vref2)
let iout_mirror_n_1to2 = i(vout2)
let iref_mirror_n_1to4 = i(vref4)
let iout_mirror_n_1to4 = i(vout4)
let iref_mirror_p_1to1 = i(vrefp1)
let iout_mirror_p_1to1 = i(voutp1)
let iref_mirror_p_1to2 = i(vrefp2)
let iout_mirror_p_1to2 = i(voutp2)
let iref_mirror_p_1to4 = i(vrefp4)
let iout_mirror_p_1to4 = i(voutp4)
let vref_mirror_n_1to1 = v(dref1)
let vref_mirror_n_1to2 = v(dref2)
let vref_mirror_n_1to4 = v(dref4)
let vref_mirror_p_1to1 = v(drefp1)
let vref_mirror_p_1to2 = v(drefp2)
let vref_mirror_p_1to4 = v(drefp4)
print iref_mirror_n_1to1 iout_mirror_n_1to1 vref_mirror_n_1to1
print iref_mirror_n_1to2 iout_mirror_n_1to2 vref_mirror_n_1to2
print iref_mirror_n_1to4 iout_mirror_n_1to4 vref_mirror_n_1to4
print iref_mirror_p_1to1 iout_mirror_p_1to1 vref_mirror_p_1to1
print iref_mirror_p_1to2 iout_mirror_p_1to2 vref_mirror_p_1to2
print iref_mirror_p_1to4 iout_mirror_p_1to4 vref_mirror_p_1to4
.endc
.end
