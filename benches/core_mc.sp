Quiet sq minus rep, one mismatch sample
.include ../spice/wsq_core.sp

* SUPPLIES AND BIAS
* vb is the g'm peak of the nominal unit at tt, as the squarer bench finds it
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vb vb 0 0.792
Iota vdd ibo 10u
Iboost vdd ibb 10u

* QUIET INPUT
Vin src 0 0
Rsource src in 50

Xcore in vb vcm sq rep vth ibo ibb vdd 0 wsq_core

* TRIMMED THRESHOLD
* The search leaves vth 13 LSB (66 mV at tt) above each sample's own quiet sq, so the
* string is stood in for by a source on sq and the string's output resistance.
Vmargin vth_tap sq 66m
Rvth vth_tap vth 5k

* LOADS
Csq sq 0 15f
Crep rep 0 250f

.control
set num_threads=1
save v(sq) v(rep)
op
let sq_rep_mv = 1000*(v(sq) - v(rep))
let rep_v = v(rep)
echo "rep_v = $&rep_v"
echo "sq_rep_mv = $&sq_rep_mv"
.endc
.end
