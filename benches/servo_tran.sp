Replica servo settling from vload at 0 V
.include ../spice/wsq_core.sp
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* BIAS STEPPED ON AT T = 0
* The dc values serve the operating point of the g'm search, the pwl values the
* transient, which starts from everything off as when en rises.
Vstep step 0 dc 1 pwl(0 0 1n 1)
Evb vbx 0 step 0 0.8
Rvb vbx vb 1k
Gota vdd ibo step 0 10u
Gboost vdd ibb step 0 10u
Gtop 0 top step 0 8u
Gbottom bottom 0 step 0 8u

* QUIET INPUT
Vin src 0 0
Rsource src in 50

Xcore in vb vcm sq rep vth ibo ibb vdd 0 wsq_core

* STRING AND COMPARATOR ON REP
Xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd 0 wsq_dac
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Xcomp sq vth clk cmp_en 0 q vdd 0 wsq_comp
Vclk clk 0 0
Vcmp_en cmp_en 0 {vdd}

* TOP-LEVEL ROUTES
Csq sq 0 12f
Cvth vth 0 8f
Crep rep 0 20f
Ctop top 0 8f
Cbottom bottom 0 8f
Cvb vb 0 10f
Cvcm vcm 0 10f

* UNIT DEVICE FOR THE G'M PEAK
XMunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vud ud 0 1.0
Vug ug 0 0.8

.ic v(xcore.vload)=0

.control
set num_threads=1
save v(ug) i(Vud) v(xcore.xsquarer.drain) v(rep) v(sq) v(xcore.vload)

* G'M PEAK AT THE SQUARER'S VDS
* One pass at 2 mV, because every point of a sweep on this netlist needs gmin stepping.
op
let vds = v(xcore.xsquarer.drain)
set vds_s = "$&vds"
alter Vud dc = $vds_s
dc Vug 0.66 1.0 2m
let gm2 = deriv(deriv(-i(Vud)))
let k = 5
let kmax = 5
let top = length(gm2) - 5
while k < top
  if gm2[k] > gm2[kmax]
    let kmax = k
  end
  let k = k + 1
end
let sweep = v(ug)
let vb_peak_v = sweep[kmax]
echo "vb_peak_v = $&vb_peak_v"
alter Evb gain = vb_peak_v

* START-UP
tran 0.1n 400n
meas tran vload_start find v(xcore.vload) at=0
meas tran rep_final avg v(rep) from=380n to=400n
meas tran sq_final avg v(sq) from=380n to=400n
let rep_error = abs(v(rep) - rep_final)
let sq_error = abs(v(sq) - sq_final)
meas tran t_rep when rep_error=2.5m fall=last
meas tran t_sq when sq_error=2.5m fall=last
let vload_start_v = vload_start
let rep_final_v = rep_final
let sq_minus_rep_mv = 1000*(sq_final - rep_final)
let t_settle_rep_ns = 1e9*t_rep
let t_settle_sq_ns = 1e9*t_sq
echo "vload_start_v = $&vload_start_v"
echo "rep_final_v = $&rep_final_v"
echo "sq_minus_rep_mv = $&sq_minus_rep_mv"
echo "t_settle_rep_ns = $&t_settle_rep_ns"
echo "t_settle_sq_ns = $&t_settle_sq_ns"
.endc
.end
