* ota_gain_extracted: open-loop DC gain of the extracted cesura_ota with its output held at set levels

* The circuit is that of ota_gain. The extracted netlist renumbers the devices,
* so this deck reads node voltages and the gain only, and no device quantity.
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
* the centre: supply current and the first-stage output
op
let idd_ua = -i(vdd) * 1e6
let o1_v = v(o1)
let out_centre_v = v(out)
print idd_ua o1_v out_centre_v

* the gain at each output level, in mV
foreach level 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500
  let shift = $level / 1000 - 0.9
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gain = db(v(out))
  echo "gain_db_$level = $&gain"
  destroy ac1
end
.endc
.end
