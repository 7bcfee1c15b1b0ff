* ota_gain: open-loop DC gain of cesura_ota with its output held at set levels

* The inputs stay at vref, as in the amplifier. A 1 GH inductor closes the
* loop at DC through a source that shifts the output to each level, and a
* 1 F capacitor grounds inn for AC, so the 1 Hz point reads the open-loop gain.
* The device lists below name every device of the cell that is meant to be in
* saturation, every second-stage finger and every bias-filter device; a test
* holds them to the sizing code.
.option klu
.param vref = 0.9
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Vp inp 0 dc {vref} ac 1
Vshift out shift 0
Lfb shift inn 1g
Cgnd inn 0 1
Cload out 0 2p
Xdut vdd 0 inp inn out ibias o1 cesura_ota

.control
* the centre: supply current, bias voltages and the stack's drain voltages
op
let idd_ua = -i(vdd) * 1e6
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let o1_v = v(o1)
let vds_tail_v = v(xdut.tail)
let vds_in_v = v(xdut.d2) - v(xdut.tail)
let vds_casc_v = v(o1) - v(xdut.d2)
let out_centre_v = v(out)
let rz_kohm = 1e-3 / @m.xdut.xrz.msky130_fd_pr__nfet_01v8[gds]

* the second stage's gm, summed over its fingers
let gm2_us = 0
foreach dev drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 drive16 drive17 drive18 drive19 drive20 drive21 drive22 drive23
  let gm2_us = gm2_us + 1e6 * @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[gm]
end

* the bias filter's resistance, summed over its series devices
let rf_mohm = 0
foreach dev rf0 rf1 rf2 rf3
  let rf_mohm = rf_mohm + 1e-6 / @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
end
print idd_ua vcn_v vcp_v o1_v vds_tail_v vds_in_v vds_casc_v out_centre_v rz_kohm gm2_us rf_mohm

* saturation margin Vds - Vdsat in mV of every device meant to be saturated
foreach dev bias0 bias1 tail0 tail1 tail2 tail3 tail4 tail5 tail6 sink_vcn0 sink_vcp0 sink_rep0 sink_rep1
  let sat = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat_mv_$dev = $&sat"
end
foreach dev sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12 sink13 sink14 sink15 sink16 sink17 sink18 sink19 sink20 sink21 sink22 sink23
  let sat = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat_mv_$dev = $&sat"
end
foreach dev in_p in_n casc_n casc_p vcn_diode rz_diode
  let sat = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat_mv_$dev = $&sat"
end
foreach dev load_d load_o lcasc_d lcasc_o vcp_diode6 rep_diode src_vcn src_rz
  let sat = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat_mv_$dev = $&sat"
end
foreach dev drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12 drive13 drive14 drive15 drive16 drive17 drive18 drive19 drive20 drive21 drive22 drive23
  let sat = 1000 * (@m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat_mv_$dev = $&sat"
end

* the gain at each output level, in mV
foreach level 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500
  let shift = $level / 1000 - 0.9
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gain = db(v(out))
  let level_out = real(v(out))
  echo "gain_db_$level = $&gain"
  destroy ac1
end
.endc
.end
