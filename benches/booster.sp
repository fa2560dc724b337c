Booster input resistance and rest current
.include ../spice/wsq_booster.sp


* SOURCES
Vdd vdd 0 {vdd}
Ibias vdd ib 10u
Ehalf half 0 vdd 0 0.5
Vsq sq half 0

* REFERENCE
* the divider that the core puts on ref. sq is swept from vdd/2, its quiet level.
Xbrt vdd brt 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrt2 brt ref 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb ref brb 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb2 brb 0 0 sky130_fd_pr__res_high_po w=0.35 l=50

* TRIMMED THRESHOLD
* 13 LSB (66 mV at tt) above the quiet sq, through the string's output resistance
Vmargin vth_tap half 66m
Rvth vth_tap vth 5k

Xbooster sq ref vth ib vdd 0 wsq_booster

* LOAD UNIT
* one unit of the squarer's load divider, so R_L is half of it at this corner
Vunit unit 0 {vdd/2}
Xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=105

.control
set num_threads=1
save i(Vsq) i(Vdd) i(Vunit) v(unit) v(ref) v(vdd)
dc Vsq -0.4 0.4 2m
let i_in = -i(Vsq)
let r_in = 1/abs(deriv(i_in))
meas dc rrest find r_in at=0
meas dc r80 find r_in at=0.08
meas dc r300 find r_in at=0.3
meas dc irest find i(Vsq) at=0
meas dc idd find i(Vdd) at=0
meas dc iunit find i(Vunit) at=0
meas dc vunit find v(unit) at=0
meas dc vref find v(ref) at=0
meas dc vsupply find v(vdd) at=0
let rin_rest_kohm = rrest/1000
let rin_80_kohm = r80/1000
let i_rest_na = irest*1e9
let i_supply_ua = -idd*1e6
let r_load = -0.5*vunit/iunit
let r_load_kohm = r_load/1000
let rin_rest_over_rl = rrest/r_load
let rl_over_rin_300 = r_load/r300
let ref_offset_mv = 1000*(vref - vsupply/2)
echo "ref_offset_mv = $&ref_offset_mv"
echo "rin_rest_kohm = $&rin_rest_kohm"
echo "rin_80_kohm = $&rin_80_kohm"
echo "rin_300_ohm = $&r300"
echo "i_rest_na = $&i_rest_na"
echo "i_supply_ua = $&i_supply_ua"
echo "r_load_kohm = $&r_load_kohm"
echo "rin_rest_over_rl = $&rin_rest_over_rl"
echo "rl_over_rin_300 = $&rl_over_rin_300"
.endc
.end
