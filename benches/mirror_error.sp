* mirror_error: output and reference currents of each mirror

* 1 uA is forced into the d_ref of each nfet mirror and drawn out of the d_ref
* of each pfet mirror. A unity-gain copy of v(d_ref) holds d_out at the same
* voltage through a 0 V source that reads the output current.
.param iref = 1u
Vdd vdd 0 {vdd}

* mirror_n_1to1
Ir1 vdd rs1 {iref}
Vr1 rs1 r1 0
Eo1 oh1 0 r1 0 1
Vo1 oh1 o1 0
X1 r1 o1 0 mirror_n_1to1

* mirror_n_1to2
Ir2 vdd rs2 {iref}
Vr2 rs2 r2 0
Eo2 oh2 0 r2 0 1
Vo2 oh2 o2 0
X2 r2 o2 0 mirror_n_1to2

* mirror_n_1to4
Ir4 vdd rs4 {iref}
Vr4 rs4 r4 0
Eo4 oh4 0 r4 0 1
Vo4 oh4 o4 0
X4 r4 o4 0 mirror_n_1to4

* mirror_p_1to1
Irp1 rsp1 0 {iref}
Vrp1 rp1 rsp1 0
Eop1 ohp1 0 rp1 0 1
Vop1 op1 ohp1 0
Xp1 rp1 op1 vdd mirror_p_1to1

* mirror_p_1to2
Irp2 rsp2 0 {iref}
Vrp2 rp2 rsp2 0
Eop2 ohp2 0 rp2 0 1
Vop2 op2 ohp2 0
Xp2 rp2 op2 vdd mirror_p_1to2

* mirror_p_1to4
Irp4 rsp4 0 {iref}
Vrp4 rp4 rsp4 0
Eop4 ohp4 0 rp4 0 1
Vop4 op4 ohp4 0
Xp4 rp4 op4 vdd mirror_p_1to4

.control
op
let ref_na_mirror_n_1to1 = i(vr1) * 1e9
let ref_na_mirror_n_1to2 = i(vr2) * 1e9
let ref_na_mirror_n_1to4 = i(vr4) * 1e9
let out_na_mirror_n_1to1 = i(vo1) * 1e9
let out_na_mirror_n_1to2 = i(vo2) * 1e9
let out_na_mirror_n_1to4 = i(vo4) * 1e9
let ref_na_mirror_p_1to1 = i(vrp1) * 1e9
let ref_na_mirror_p_1to2 = i(vrp2) * 1e9
let ref_na_mirror_p_1to4 = i(vrp4) * 1e9
let out_na_mirror_p_1to1 = i(vop1) * 1e9
let out_na_mirror_p_1to2 = i(vop2) * 1e9
let out_na_mirror_p_1to4 = i(vop4) * 1e9
print ref_na_mirror_n_1to1 ref_na_mirror_n_1to2 ref_na_mirror_n_1to4
print out_na_mirror_n_1to1 out_na_mirror_n_1to2 out_na_mirror_n_1to4
print ref_na_mirror_p_1to1 ref_na_mirror_p_1to2 ref_na_mirror_p_1to4
print out_na_mirror_p_1to1 out_na_mirror_p_1to2 out_na_mirror_p_1to4
.endc
.end
