.subckt tdc ref div dll_en trim4 trim3 trim2 trim1 trim0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45
+ q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67
+ q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83
+ vctrl vdd vss vbiasn

* INPUT LATCHES
Xreset ref rstb setb vdd vss tdc_rstgen
Xlatch_a ref setb rstb start_x vdd vss tdc_inlatch
Xlatch_b div setb rstb start_y vdd vss tdc_inlatch
* The backup set reaches both latches, and both tap-0 drivers are line X buffers,
* so that both lines fall at the same time and X8 - Y9 = 8 tau1 - 9 tau2.
* Latch A is always set by then.
Xdrive_x start_x x0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_drive
Xdrive_y start_y y0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_drive

* LINE X
Xline_x1 x0 x1 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x2 x1 x2 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x3 x2 x3 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x4 x3 x4 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x5 x4 x5 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x6 x5 x6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x7 x6 x7 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x8 x7 x8 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x9 x8 x9 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x10 x9 x10 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x11 x10 x11 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x12 x11 x12 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x13 x12 x13 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x14 x13 x14 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x15 x14 x15 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x16 x15 x16 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_buf_x
Xline_x_end x16 vdd vss tdc_end

* LINE Y
Xline_y1 y0 y1 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y2 y1 y2 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y3 y2 y3 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y4 y3 y4 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y5 y4 y5 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y6 y5 y6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y7 y6 y7 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y8 y7 y8 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y9 y8 y9 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vce vdd vss tdc_buf_y
Xline_y_end y9 vdd vss tdc_end

* ARBITERS
Xarbiter0 x0 y0 q0 vdd vss tdc_latch
Xarbiter1 x1 y1 q1 vdd vss tdc_latch
Xarbiter2 x2 y2 q2 vdd vss tdc_latch
Xarbiter3 x3 y3 q3 vdd vss tdc_latch
Xarbiter4 x4 y4 q4 vdd vss tdc_latch
Xarbiter5 x5 y5 q5 vdd vss tdc_latch
Xarbiter6 x6 y6 q6 vdd vss tdc_latch
Xarbiter7 x7 y7 q7 vdd vss tdc_latch
Xarbiter8 x8 y8 q8 vdd vss tdc_latch
Xarbiter9 x1 y0 q9 vdd vss tdc_latch
Xarbiter10 x2 y1 q10 vdd vss tdc_latch
Xarbiter11 x3 y2 q11 vdd vss tdc_latch
Xarbiter12 x4 y3 q12 vdd vss tdc_latch
Xarbiter13 x5 y4 q13 vdd vss tdc_latch
Xarbiter14 x6 y5 q14 vdd vss tdc_latch
Xarbiter15 x7 y6 q15 vdd vss tdc_latch
Xarbiter16 x8 y7 q16 vdd vss tdc_latch
Xarbiter17 x9 y8 q17 vdd vss tdc_latch
Xarbiter18 x2 y0 q18 vdd vss tdc_latch
Xarbiter19 x3 y1 q19 vdd vss tdc_latch
Xarbiter20 x4 y2 q20 vdd vss tdc_latch
Xarbiter21 x5 y3 q21 vdd vss tdc_latch
Xarbiter22 x6 y4 q22 vdd vss tdc_latch
Xarbiter23 x7 y5 q23 vdd vss tdc_latch
Xarbiter24 x8 y6 q24 vdd vss tdc_latch
Xarbiter25 x9 y7 q25 vdd vss tdc_latch
Xarbiter26 x10 y8 q26 vdd vss tdc_latch
Xarbiter27 x3 y0 q27 vdd vss tdc_latch
Xarbiter28 x4 y1 q28 vdd vss tdc_latch
Xarbiter29 x5 y2 q29 vdd vss tdc_latch
Xarbiter30 x6 y3 q30 vdd vss tdc_latch
Xarbiter31 x7 y4 q31 vdd vss tdc_latch
Xarbiter32 x8 y5 q32 vdd vss tdc_latch
Xarbiter33 x9 y6 q33 vdd vss tdc_latch
Xarbiter34 x10 y7 q34 vdd vss tdc_latch
Xarbiter35 x11 y8 q35 vdd vss tdc_latch
Xarbiter36 x4 y0 q36 vdd vss tdc_latch
Xarbiter37 x5 y1 q37 vdd vss tdc_latch
Xarbiter38 x6 y2 q38 vdd vss tdc_latch
Xarbiter39 x7 y3 q39 vdd vss tdc_latch
Xarbiter40 x8 y4 q40 vdd vss tdc_latch
Xarbiter41 x9 y5 q41 vdd vss tdc_latch
Xarbiter42 x10 y6 q42 vdd vss tdc_latch
Xarbiter43 x11 y7 q43 vdd vss tdc_latch
Xarbiter44 x12 y8 q44 vdd vss tdc_latch
Xarbiter45 x5 y0 q45 vdd vss tdc_latch
Xarbiter46 x6 y1 q46 vdd vss tdc_latch
Xarbiter47 x7 y2 q47 vdd vss tdc_latch
Xarbiter48 x8 y3 q48 vdd vss tdc_latch
Xarbiter49 x9 y4 q49 vdd vss tdc_latch
Xarbiter50 x10 y5 q50 vdd vss tdc_latch
Xarbiter51 x11 y6 q51 vdd vss tdc_latch
Xarbiter52 x12 y7 q52 vdd vss tdc_latch
Xarbiter53 x13 y8 q53 vdd vss tdc_latch
Xarbiter54 x6 y0 q54 vdd vss tdc_latch
Xarbiter55 x7 y1 q55 vdd vss tdc_latch
Xarbiter56 x8 y2 q56 vdd vss tdc_latch
Xarbiter57 x9 y3 q57 vdd vss tdc_latch
Xarbiter58 x10 y4 q58 vdd vss tdc_latch
Xarbiter59 x11 y5 q59 vdd vss tdc_latch
Xarbiter60 x12 y6 q60 vdd vss tdc_latch
Xarbiter61 x13 y7 q61 vdd vss tdc_latch
Xarbiter62 x14 y8 q62 vdd vss tdc_latch
Xarbiter63 x7 y0 q63 vdd vss tdc_latch
Xarbiter64 x8 y1 q64 vdd vss tdc_latch
Xarbiter65 x9 y2 q65 vdd vss tdc_latch
Xarbiter66 x10 y3 q66 vdd vss tdc_latch
Xarbiter67 x11 y4 q67 vdd vss tdc_latch
Xarbiter68 x12 y5 q68 vdd vss tdc_latch
Xarbiter69 x13 y6 q69 vdd vss tdc_latch
Xarbiter70 x14 y7 q70 vdd vss tdc_latch
Xarbiter71 x15 y8 q71 vdd vss tdc_latch
Xarbiter72 x8 y0 q72 vdd vss tdc_latch
Xarbiter73 x9 y1 q73 vdd vss tdc_latch
Xarbiter74 x10 y2 q74 vdd vss tdc_latch
Xarbiter75 x11 y3 q75 vdd vss tdc_latch
Xarbiter76 x12 y4 q76 vdd vss tdc_latch
Xarbiter77 x13 y5 q77 vdd vss tdc_latch
Xarbiter78 x14 y6 q78 vdd vss tdc_latch
Xarbiter79 x15 y7 q79 vdd vss tdc_latch
Xarbiter80 x16 y8 q80 vdd vss tdc_latch
Xarbiter81 x9 y0 q81 vdd vss tdc_latch
Xarbiter82 x10 y1 q82 vdd vss tdc_latch
Xarbiter83 x11 y2 q83 vdd vss tdc_latch

* TAP LOAD FILL
Xdx0_8 x0 vdd vss tdc_dummy8
Xdx0_1 x0 vdd vss tdc_dummy
Xdx1_8 x1 vdd vss tdc_dummy8
Xdx2_4 x2 vdd vss tdc_dummy4
Xdx2_2 x2 vdd vss tdc_dummy2
Xdx2_1 x2 vdd vss tdc_dummy
Xdx3_4 x3 vdd vss tdc_dummy4
Xdx3_2 x3 vdd vss tdc_dummy2
Xdx4_4 x4 vdd vss tdc_dummy4
Xdx4_1 x4 vdd vss tdc_dummy
Xdx5_4 x5 vdd vss tdc_dummy4
Xdx6_2 x6 vdd vss tdc_dummy2
Xdx6_1 x6 vdd vss tdc_dummy
Xdx7_2 x7 vdd vss tdc_dummy2
Xdx9_1 x9 vdd vss tdc_dummy
Xdx10_2 x10 vdd vss tdc_dummy2
Xdx11_2 x11 vdd vss tdc_dummy2
Xdx11_1 x11 vdd vss tdc_dummy
Xdx12_4 x12 vdd vss tdc_dummy4
Xdx12_1 x12 vdd vss tdc_dummy
Xdx13_4 x13 vdd vss tdc_dummy4
Xdx13_2 x13 vdd vss tdc_dummy2
Xdx14_4 x14 vdd vss tdc_dummy4
Xdx14_2 x14 vdd vss tdc_dummy2
Xdx14_1 x14 vdd vss tdc_dummy
Xdx15_8 x15 vdd vss tdc_dummy8
Xdx16_8 x16 vdd vss tdc_dummy8
Xdx16_1 x16 vdd vss tdc_dummy
Xdy3_1 y3 vdd vss tdc_dummy
Xdy4_1 y4 vdd vss tdc_dummy
Xdy5_1 y5 vdd vss tdc_dummy
Xdy6_1 y6 vdd vss tdc_dummy
Xdy7_1 y7 vdd vss tdc_dummy
Xdy8_1 y8 vdd vss tdc_dummy
Xdy9_8 y9 vdd vss tdc_dummy8
Xdy9_1 y9 vdd vss tdc_dummy

* DLL
Xdetector x8 y9 upb dn vdd vss dll_pd
Xpump upb dn dll_en vctrl vbiasn vdd vss dll_cp
Xfollower vctrl vbiasn vce vdd vss dll_follower

* TRIM LINES
* One bank on every buffer of both lines, so TRIM scales tau1 and tau2 together.
Xtrim trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd vss tdc_trimdrv
.ends
