* loop: loop gain of cesura_pga_lg at gain 1, broken between the OTA output and the feedback node, in the phi2 and the phi1 state

* The clocks and enables are DC levels, scaled from vdd by the gain of their
* sources, so that one copy of the block is analysed in both states. The loop
* is broken by double injection (a voltage source in series from ota to fb,
* then a current source into fb), which gives the return ratio whatever the
* impedances on either side of the break.
*
* In the phi2 state the summing node has no DC path, so 1 GOhm from fb to sum
* closes the loop at DC and the post script refuses a run whose summing node
* sits more than 50 mV from vref. The default sparse solver corrupted loop
* gains at -40 C on a proxy of this circuit, so KLU is used.
.option klu
.param vref = 0.9
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 {vref}
Iref vdd ibias 1u

* clocks in the phi2 state, gain 1: every feedback group enabled
Ephi1 phi1 0 vdd 0 0
Ephi2 phi2 0 vdd 0 1
Vein0 ein0 0 0
Vein1 ein1 0 0
Vefb efb vdd 0

X1 vdd 0 vin vref ota fb sum ibias phi1 phi2 ein0 ein1 efb efb efb efb efb cesura_pga_lg
Vx fb ota dc 0 ac 1
Ix 0 fb dc 0 ac 0
Cl ota 0 2p
Rdc fb sum 1g

.control
* phi2 state: operating point, voltage and current injection
op
let sum_phi2_mv = (v(sum) - v(vref)) * 1000
print sum_phi2_mv
ac dec 40 100 1g
let tv = -v(ota) / v(fb)
alter vx acmag = 0
alter ix acmag = 1
ac dec 40 100 1g
let ti = vx#branch / (1 - vx#branch)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* Read the margin from the principal phase, so that a loop of the wrong sign
* reads above 180 degrees and is refused
let m = mag(t)
let p = 180 + 180 / pi * ph(t)
let dc_phi2_db = db(t[0])
print dc_phi2_db
meas ac ugf_phi2_g1_hz when m=1 fall=1
meas ac pm_phi2_g1_deg find p at=ugf_phi2_g1_hz

* phi1 state: reset closed, boost capacitor in
alter ephi1 gain = 1
alter ephi2 gain = 0
alter vx acmag = 1
alter ix acmag = 0
op
let sum_phi1_mv = (v(sum) - v(vref)) * 1000
print sum_phi1_mv
ac dec 40 100 1g
let tv = -v(ota) / v(fb)
alter vx acmag = 0
alter ix acmag = 1
ac dec 40 100 1g
let ti = vx#branch / (1 - vx#branch)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let m = mag(t)
let p = 180 + 180 / pi * ph(t)
let dc_phi1_db = db(t[0])
print dc_phi1_db
meas ac ugf_phi1_hz when m=1 fall=1
meas ac pm_phi1_deg find p at=ugf_phi1_hz
rusage time
rusage totalcputime
.endc
.end
