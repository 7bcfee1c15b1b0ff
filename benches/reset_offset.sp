* reset_offset: output offset of cesura_pga at every gain with vin at vref, from the reset switch's charge

* One clock period per gain: phi1 from the start to 30 us, phi2 from 30.25 us
* to 62 us, each edge 2 ns long with five points on it. The output is read at
* the end of phi1 (the offset that the reset stores) and at the end of phi2.
* The enables are DC levels scaled from vdd by the gain of their sources and
* are set before each run, so that each gain starts from its own operating
* point in phi1.
.option gmin=1e-15 method=gear
.param vref = 0.9
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 {vref}
Iref vdd ibias 1u

* clocks
Vphi1 phi1 0 pwl(0 {vdd} 30u {vdd} 30.0005u {0.75*vdd} 30.001u {0.5*vdd} 30.0015u {0.25*vdd}
+ 30.002u 0)
Vphi2 phi2 0 pwl(0 0 30.25u 0 30.2505u {0.25*vdd} 30.251u {0.5*vdd} 30.2515u {0.75*vdd}
+ 30.252u {vdd} 62u {vdd} 62.0005u {0.75*vdd} 62.001u {0.5*vdd} 62.0015u {0.25*vdd} 62.002u 0)

* enables of gain 1
Eein0 ein0 0 vdd 0 0
Eein1 ein1 0 vdd 0 0
Eefb0 efb0 0 vdd 0 1
Eefb1 efb1 0 vdd 0 1
Eefb2 efb2 0 vdd 0 1
Eefb3 efb3 0 vdd 0 1
Eefb4 efb4 0 vdd 0 1

Xdut vdd 0 vin vref vout ibias phi1 phi2 ein0 ein1 efb0 efb1 efb2 efb3 efb4 cesura_pga
Cl vout 0 2p

.control
* gain 1
alter eein0 gain = 0
alter eein1 gain = 0
alter eefb0 gain = 1
alter eefb1 gain = 1
alter eefb2 gain = 1
alter eefb3 gain = 1
alter eefb4 gain = 1
tran 10n 61.95u 0 5u
meas tran phi1_g1 find v(vout) at=29.9u
meas tran phi2_g1 find v(vout) at=61.9u
let offset_mv_g1 = (phi2_g1 - 0.9) * 1000
let step_mv_g1 = (phi2_g1 - phi1_g1) * 1000
print offset_mv_g1 step_mv_g1

* gain 2
alter eein0 gain = 0
alter eein1 gain = 0
alter eefb0 gain = 1
alter eefb1 gain = 0
alter eefb2 gain = 0
alter eefb3 gain = 0
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g2 find v(vout) at=29.9u
meas tran phi2_g2 find v(vout) at=61.9u
let offset_mv_g2 = (phi2_g2 - 0.9) * 1000
let step_mv_g2 = (phi2_g2 - phi1_g2) * 1000
print offset_mv_g2 step_mv_g2

* gain 4
alter eein0 gain = 0
alter eein1 gain = 0
alter eefb0 gain = 0
alter eefb1 gain = 1
alter eefb2 gain = 0
alter eefb3 gain = 0
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g4 find v(vout) at=29.9u
meas tran phi2_g4 find v(vout) at=61.9u
let offset_mv_g4 = (phi2_g4 - 0.9) * 1000
let step_mv_g4 = (phi2_g4 - phi1_g4) * 1000
print offset_mv_g4 step_mv_g4

* gain 8
alter eein0 gain = 0
alter eein1 gain = 0
alter eefb0 gain = 0
alter eefb1 gain = 0
alter eefb2 gain = 1
alter eefb3 gain = 0
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g8 find v(vout) at=29.9u
meas tran phi2_g8 find v(vout) at=61.9u
let offset_mv_g8 = (phi2_g8 - 0.9) * 1000
let step_mv_g8 = (phi2_g8 - phi1_g8) * 1000
print offset_mv_g8 step_mv_g8

* gain 16
alter eein0 gain = 0
alter eein1 gain = 0
alter eefb0 gain = 0
alter eefb1 gain = 0
alter eefb2 gain = 0
alter eefb3 gain = 1
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g16 find v(vout) at=29.9u
meas tran phi2_g16 find v(vout) at=61.9u
let offset_mv_g16 = (phi2_g16 - 0.9) * 1000
let step_mv_g16 = (phi2_g16 - phi1_g16) * 1000
print offset_mv_g16 step_mv_g16

* gain 32
alter eein0 gain = 1
alter eein1 gain = 0
alter eefb0 gain = 0
alter eefb1 gain = 0
alter eefb2 gain = 0
alter eefb3 gain = 1
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g32 find v(vout) at=29.9u
meas tran phi2_g32 find v(vout) at=61.9u
let offset_mv_g32 = (phi2_g32 - 0.9) * 1000
let step_mv_g32 = (phi2_g32 - phi1_g32) * 1000
print offset_mv_g32 step_mv_g32

* gain 64
alter eein0 gain = 1
alter eein1 gain = 1
alter eefb0 gain = 0
alter eefb1 gain = 0
alter eefb2 gain = 0
alter eefb3 gain = 1
alter eefb4 gain = 0
tran 10n 61.95u 0 5u
meas tran phi1_g64 find v(vout) at=29.9u
meas tran phi2_g64 find v(vout) at=61.9u
let offset_mv_g64 = (phi2_g64 - 0.9) * 1000
let step_mv_g64 = (phi2_g64 - phi1_g64) * 1000
print offset_mv_g64 step_mv_g64
.endc
.end
