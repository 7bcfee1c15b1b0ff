* ota_gain: open-loop DC gain of cesura_ota with its output held at set levels

* The inputs stay at vref, as in the amplifier. A 1 GH inductor closes the
* loop at DC through a source that shifts the output to each level, and a
* 1 F capacitor grounds inn for AC, so the 1 Hz point reads the open-loop gain.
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
let gm2_us = 1e6 * @m.xdut.xdrive.msky130_fd_pr__pfet_01v8[gm]
print idd_ua vcn_v vcp_v o1_v vds_tail_v vds_in_v vds_casc_v out_centre_v rz_kohm gm2_us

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
