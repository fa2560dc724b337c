.subckt wsq_dac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss

* STRING
* Unit of 640 ohm (head 220 + body 420), so 8 uA gives a 5.1 mV LSB. Width 1.41 for matching.
* rep sits on tap 24, so the string reaches 24 LSB below it and 39 above. That covers about
* 3.5 sigma of the quiet sq offset on each side, with a margin of 14 on top.
xr0 t1 bottom vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr1 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr2 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr3 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr4 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr5 t6 t5 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr6 t7 t6 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr7 t8 t7 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr8 t9 t8 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr9 t10 t9 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr10 t11 t10 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr11 t12 t11 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr12 t13 t12 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr13 t14 t13 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr14 t15 t14 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr15 t16 t15 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr16 t17 t16 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr17 t18 t17 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr18 t19 t18 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr19 t20 t19 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr20 t21 t20 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr21 t22 t21 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr22 t23 t22 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr23 rep t23 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr24 t25 rep vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr25 t26 t25 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr26 t27 t26 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr27 t28 t27 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr28 t29 t28 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr29 t30 t29 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr30 t31 t30 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr31 t32 t31 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr32 t33 t32 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr33 t34 t33 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr34 t35 t34 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr35 t36 t35 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr36 t37 t36 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr37 t38 t37 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr38 t39 t38 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr39 t40 t39 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr40 t41 t40 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr41 t42 t41 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr42 t43 t42 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr43 t44 t43 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr44 t45 t44 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr45 t46 t45 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr46 t47 t46 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr47 t48 t47 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr48 t49 t48 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr49 t50 t49 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr50 t51 t50 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr51 t52 t51 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr52 t53 t52 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr53 t54 t53 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr54 t55 t54 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr55 t56 t55 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr56 t57 t56 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr57 t58 t57 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr58 t59 t58 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr59 t60 t59 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr60 t61 t60 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr61 t62 t61 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr62 t63 t62 vss sky130_fd_pr__res_high_po w=1.41 l=1.56
xr63 top t63 vss sky130_fd_pr__res_high_po w=1.41 l=1.56

* BIT COMPLEMENTS
xinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FINE DECODER
* One-hot selects from NAND3 and an inverter. Both polarities go to the switches.
xfine0_n0 fine_b0 codeb0 fine0_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine0_n1 fine0_m0 codeb1 fine0_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine0_n2 fine0_m1 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine0_p0 fine_b0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0_p1 fine_b0 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0_p2 fine_b0 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0_in fine0 fine_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine0_ip fine0 fine_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine1_n0 fine_b1 code0 fine1_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine1_n1 fine1_m0 codeb1 fine1_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine1_n2 fine1_m1 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine1_p0 fine_b1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1_p1 fine_b1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1_p2 fine_b1 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1_in fine1 fine_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine1_ip fine1 fine_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine2_n0 fine_b2 codeb0 fine2_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine2_n1 fine2_m0 code1 fine2_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine2_n2 fine2_m1 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine2_p0 fine_b2 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2_p1 fine_b2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2_p2 fine_b2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2_in fine2 fine_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine2_ip fine2 fine_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine3_n0 fine_b3 code0 fine3_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine3_n1 fine3_m0 code1 fine3_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine3_n2 fine3_m1 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine3_p0 fine_b3 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3_p1 fine_b3 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3_p2 fine_b3 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3_in fine3 fine_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine3_ip fine3 fine_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine4_n0 fine_b4 codeb0 fine4_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine4_n1 fine4_m0 codeb1 fine4_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine4_n2 fine4_m1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine4_p0 fine_b4 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4_p1 fine_b4 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4_p2 fine_b4 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4_in fine4 fine_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine4_ip fine4 fine_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine5_n0 fine_b5 code0 fine5_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine5_n1 fine5_m0 codeb1 fine5_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine5_n2 fine5_m1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine5_p0 fine_b5 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5_p1 fine_b5 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5_p2 fine_b5 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5_in fine5 fine_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine5_ip fine5 fine_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine6_n0 fine_b6 codeb0 fine6_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine6_n1 fine6_m0 code1 fine6_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine6_n2 fine6_m1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine6_p0 fine_b6 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6_p1 fine_b6 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6_p2 fine_b6 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6_in fine6 fine_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine6_ip fine6 fine_b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine7_n0 fine_b7 code0 fine7_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine7_n1 fine7_m0 code1 fine7_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine7_n2 fine7_m1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine7_p0 fine_b7 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7_p1 fine_b7 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7_p2 fine_b7 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7_in fine7 fine_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine7_ip fine7 fine_b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* COARSE DECODER
xcoarse0_n0 coarse_b0 codeb3 coarse0_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse0_n1 coarse0_m0 codeb4 coarse0_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse0_n2 coarse0_m1 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse0_p0 coarse_b0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0_p1 coarse_b0 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0_p2 coarse_b0 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0_in coarse0 coarse_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse0_ip coarse0 coarse_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse1_n0 coarse_b1 code3 coarse1_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse1_n1 coarse1_m0 codeb4 coarse1_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse1_n2 coarse1_m1 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse1_p0 coarse_b1 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1_p1 coarse_b1 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1_p2 coarse_b1 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1_in coarse1 coarse_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse1_ip coarse1 coarse_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse2_n0 coarse_b2 codeb3 coarse2_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse2_n1 coarse2_m0 code4 coarse2_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse2_n2 coarse2_m1 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse2_p0 coarse_b2 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2_p1 coarse_b2 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2_p2 coarse_b2 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2_in coarse2 coarse_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse2_ip coarse2 coarse_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse3_n0 coarse_b3 code3 coarse3_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse3_n1 coarse3_m0 code4 coarse3_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse3_n2 coarse3_m1 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse3_p0 coarse_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3_p1 coarse_b3 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3_p2 coarse_b3 codeb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3_in coarse3 coarse_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse3_ip coarse3 coarse_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse4_n0 coarse_b4 codeb3 coarse4_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse4_n1 coarse4_m0 codeb4 coarse4_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse4_n2 coarse4_m1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse4_p0 coarse_b4 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4_p1 coarse_b4 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4_p2 coarse_b4 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4_in coarse4 coarse_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse4_ip coarse4 coarse_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse5_n0 coarse_b5 code3 coarse5_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse5_n1 coarse5_m0 codeb4 coarse5_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse5_n2 coarse5_m1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse5_p0 coarse_b5 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5_p1 coarse_b5 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5_p2 coarse_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5_in coarse5 coarse_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse5_ip coarse5 coarse_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse6_n0 coarse_b6 codeb3 coarse6_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse6_n1 coarse6_m0 code4 coarse6_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse6_n2 coarse6_m1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse6_p0 coarse_b6 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6_p1 coarse_b6 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6_p2 coarse_b6 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6_in coarse6 coarse_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse6_ip coarse6 coarse_b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse7_n0 coarse_b7 code3 coarse7_m0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse7_n1 coarse7_m0 code4 coarse7_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse7_n2 coarse7_m1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse7_p0 coarse_b7 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7_p1 coarse_b7 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7_p2 coarse_b7 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7_in coarse7 coarse_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse7_ip coarse7 coarse_b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FINE SWITCHES
* lvt on both sides, because Vtn + |Vtp| of the standard devices passes 1.62 V at ss_cold
* and the gates would cut off over the middle of the 0.70 to 1.05 V range. Near-minimum
* widths, because the string's own 25 kohm from tap 63 to rep dominates the settling and
* every switch adds its junctions to a group or vth line.
xfn0 group0 fine0 bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp0 group0 fine_b0 bottom vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn1 group0 fine1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp1 group0 fine_b1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn2 group0 fine2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp2 group0 fine_b2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn3 group0 fine3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp3 group0 fine_b3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn4 group0 fine4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp4 group0 fine_b4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn5 group0 fine5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp5 group0 fine_b5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn6 group0 fine6 t6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp6 group0 fine_b6 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn7 group0 fine7 t7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp7 group0 fine_b7 t7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn8 group1 fine0 t8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp8 group1 fine_b0 t8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn9 group1 fine1 t9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp9 group1 fine_b1 t9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn10 group1 fine2 t10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp10 group1 fine_b2 t10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn11 group1 fine3 t11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp11 group1 fine_b3 t11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn12 group1 fine4 t12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp12 group1 fine_b4 t12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn13 group1 fine5 t13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp13 group1 fine_b5 t13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn14 group1 fine6 t14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp14 group1 fine_b6 t14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn15 group1 fine7 t15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp15 group1 fine_b7 t15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn16 group2 fine0 t16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp16 group2 fine_b0 t16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn17 group2 fine1 t17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp17 group2 fine_b1 t17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn18 group2 fine2 t18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp18 group2 fine_b2 t18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn19 group2 fine3 t19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp19 group2 fine_b3 t19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn20 group2 fine4 t20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp20 group2 fine_b4 t20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn21 group2 fine5 t21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp21 group2 fine_b5 t21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn22 group2 fine6 t22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp22 group2 fine_b6 t22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn23 group2 fine7 t23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp23 group2 fine_b7 t23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn24 group3 fine0 rep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp24 group3 fine_b0 rep vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn25 group3 fine1 t25 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp25 group3 fine_b1 t25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn26 group3 fine2 t26 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp26 group3 fine_b2 t26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn27 group3 fine3 t27 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp27 group3 fine_b3 t27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn28 group3 fine4 t28 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp28 group3 fine_b4 t28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn29 group3 fine5 t29 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp29 group3 fine_b5 t29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn30 group3 fine6 t30 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp30 group3 fine_b6 t30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn31 group3 fine7 t31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp31 group3 fine_b7 t31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn32 group4 fine0 t32 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp32 group4 fine_b0 t32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn33 group4 fine1 t33 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp33 group4 fine_b1 t33 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn34 group4 fine2 t34 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp34 group4 fine_b2 t34 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn35 group4 fine3 t35 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp35 group4 fine_b3 t35 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn36 group4 fine4 t36 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp36 group4 fine_b4 t36 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn37 group4 fine5 t37 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp37 group4 fine_b5 t37 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn38 group4 fine6 t38 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp38 group4 fine_b6 t38 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn39 group4 fine7 t39 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp39 group4 fine_b7 t39 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn40 group5 fine0 t40 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp40 group5 fine_b0 t40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn41 group5 fine1 t41 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp41 group5 fine_b1 t41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn42 group5 fine2 t42 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp42 group5 fine_b2 t42 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn43 group5 fine3 t43 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp43 group5 fine_b3 t43 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn44 group5 fine4 t44 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp44 group5 fine_b4 t44 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn45 group5 fine5 t45 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp45 group5 fine_b5 t45 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn46 group5 fine6 t46 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp46 group5 fine_b6 t46 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn47 group5 fine7 t47 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp47 group5 fine_b7 t47 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn48 group6 fine0 t48 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp48 group6 fine_b0 t48 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn49 group6 fine1 t49 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp49 group6 fine_b1 t49 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn50 group6 fine2 t50 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp50 group6 fine_b2 t50 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn51 group6 fine3 t51 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp51 group6 fine_b3 t51 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn52 group6 fine4 t52 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp52 group6 fine_b4 t52 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn53 group6 fine5 t53 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp53 group6 fine_b5 t53 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn54 group6 fine6 t54 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp54 group6 fine_b6 t54 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn55 group6 fine7 t55 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp55 group6 fine_b7 t55 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn56 group7 fine0 t56 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp56 group7 fine_b0 t56 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn57 group7 fine1 t57 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp57 group7 fine_b1 t57 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn58 group7 fine2 t58 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp58 group7 fine_b2 t58 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn59 group7 fine3 t59 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp59 group7 fine_b3 t59 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn60 group7 fine4 t60 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp60 group7 fine_b4 t60 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn61 group7 fine5 t61 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp61 group7 fine_b5 t61 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn62 group7 fine6 t62 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp62 group7 fine_b6 t62 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn63 group7 fine7 t63 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp63 group7 fine_b7 t63 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* COARSE SWITCHES
* Two switches in series, so little switch resistance and junction area sit in the
* slow path. vth has no hold capacitor: the comparator isolates its own gates, and any
* capacitor here charges through the string.
xcn0 vth coarse0 group0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp0 vth coarse_b0 group0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn1 vth coarse1 group1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp1 vth coarse_b1 group1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 vth coarse2 group2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp2 vth coarse_b2 group2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn3 vth coarse3 group3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp3 vth coarse_b3 group3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn4 vth coarse4 group4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp4 vth coarse_b4 group4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn5 vth coarse5 group5 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp5 vth coarse_b5 group5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn6 vth coarse6 group6 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp6 vth coarse_b6 group6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn7 vth coarse7 group7 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp7 vth coarse_b7 group7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* 0.2 fF/um of metal 1 or 2. The string is folded into eight columns of eight taps
* on a 2 um pitch, each column with its own group line and the coarse switches in a row.
cw_t1 t1 vss 0.3f
cw_t2 t2 vss 0.3f
cw_t3 t3 vss 0.3f
cw_t4 t4 vss 0.3f
cw_t5 t5 vss 0.3f
cw_t6 t6 vss 0.3f
cw_t7 t7 vss 0.3f
cw_t8 t8 vss 0.3f
cw_t9 t9 vss 0.3f
cw_t10 t10 vss 0.3f
cw_t11 t11 vss 0.3f
cw_t12 t12 vss 0.3f
cw_t13 t13 vss 0.3f
cw_t14 t14 vss 0.3f
cw_t15 t15 vss 0.3f
cw_t16 t16 vss 0.3f
cw_t17 t17 vss 0.3f
cw_t18 t18 vss 0.3f
cw_t19 t19 vss 0.3f
cw_t20 t20 vss 0.3f
cw_t21 t21 vss 0.3f
cw_t22 t22 vss 0.3f
cw_t23 t23 vss 0.3f
cw_t25 t25 vss 0.3f
cw_t26 t26 vss 0.3f
cw_t27 t27 vss 0.3f
cw_t28 t28 vss 0.3f
cw_t29 t29 vss 0.3f
cw_t30 t30 vss 0.3f
cw_t31 t31 vss 0.3f
cw_t32 t32 vss 0.3f
cw_t33 t33 vss 0.3f
cw_t34 t34 vss 0.3f
cw_t35 t35 vss 0.3f
cw_t36 t36 vss 0.3f
cw_t37 t37 vss 0.3f
cw_t38 t38 vss 0.3f
cw_t39 t39 vss 0.3f
cw_t40 t40 vss 0.3f
cw_t41 t41 vss 0.3f
cw_t42 t42 vss 0.3f
cw_t43 t43 vss 0.3f
cw_t44 t44 vss 0.3f
cw_t45 t45 vss 0.3f
cw_t46 t46 vss 0.3f
cw_t47 t47 vss 0.3f
cw_t48 t48 vss 0.3f
cw_t49 t49 vss 0.3f
cw_t50 t50 vss 0.3f
cw_t51 t51 vss 0.3f
cw_t52 t52 vss 0.3f
cw_t53 t53 vss 0.3f
cw_t54 t54 vss 0.3f
cw_t55 t55 vss 0.3f
cw_t56 t56 vss 0.3f
cw_t57 t57 vss 0.3f
cw_t58 t58 vss 0.3f
cw_t59 t59 vss 0.3f
cw_t60 t60 vss 0.3f
cw_t61 t61 vss 0.3f
cw_t62 t62 vss 0.3f
cw_t63 t63 vss 0.3f
cw_group0 group0 vss 4f
cw_group1 group1 vss 4f
cw_group2 group2 vss 4f
cw_group3 group3 vss 4f
cw_group4 group4 vss 4f
cw_group5 group5 vss 4f
cw_group6 group6 vss 4f
cw_group7 group7 vss 4f
cw_vth vth vss 6f
cw_fine0 fine0 vss 6f
cw_fine_b0 fine_b0 vss 6f
cw_fine1 fine1 vss 6f
cw_fine_b1 fine_b1 vss 6f
cw_fine2 fine2 vss 6f
cw_fine_b2 fine_b2 vss 6f
cw_fine3 fine3 vss 6f
cw_fine_b3 fine_b3 vss 6f
cw_fine4 fine4 vss 6f
cw_fine_b4 fine_b4 vss 6f
cw_fine5 fine5 vss 6f
cw_fine_b5 fine_b5 vss 6f
cw_fine6 fine6 vss 6f
cw_fine_b6 fine_b6 vss 6f
cw_fine7 fine7 vss 6f
cw_fine_b7 fine_b7 vss 6f
cw_coarse0 coarse0 vss 3f
cw_coarse_b0 coarse_b0 vss 3f
cw_coarse1 coarse1 vss 3f
cw_coarse_b1 coarse_b1 vss 3f
cw_coarse2 coarse2 vss 3f
cw_coarse_b2 coarse_b2 vss 3f
cw_coarse3 coarse3 vss 3f
cw_coarse_b3 coarse_b3 vss 3f
cw_coarse4 coarse4 vss 3f
cw_coarse_b4 coarse_b4 vss 3f
cw_coarse5 coarse5 vss 3f
cw_coarse_b5 coarse_b5 vss 3f
cw_coarse6 coarse6 vss 3f
cw_coarse_b6 coarse_b6 vss 3f
cw_coarse7 coarse7 vss 3f
cw_coarse_b7 coarse_b7 vss 3f
cw_codeb0 codeb0 vss 4f
cw_codeb1 codeb1 vss 4f
cw_codeb2 codeb2 vss 4f
cw_codeb3 codeb3 vss 4f
cw_codeb4 codeb4 vss 4f
cw_codeb5 codeb5 vss 4f
.ends wsq_dac
