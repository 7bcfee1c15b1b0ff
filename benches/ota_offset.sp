* ota_offset: input offset of cesura_ota in unity feedback with the inputs at vref
.param vref = 0.9
Vdd vdd 0 {vdd}
Iref vdd ibias 1u
Vp inp 0 {vref}
Xdut vdd 0 inp out out ibias o1 cesura_ota
Cload out 0 2p
.control
op
let vos_mv = (v(out) - v(inp)) * 1000
print vos_mv
.endc
.end
