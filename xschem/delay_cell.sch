v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {ipin.sym} -600 -360 0 0 {name=p_long lab=long}
C {opin.sym} -600 -320 0 0 {name=p_out lab=out}
C {iopin.sym} -600 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mfeed_short model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=feed_short}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {ron well below the ladder} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mreset_short model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ramp_short}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {empties the ramp in 0.3 ns, ss} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mclear_short model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=feed_short}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {empties the ladder too: no history} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cramp_short model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=ramp_short}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {30 fF: keeps cv2 power under 10 uW} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mdetn_short model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=sense_short}
C {lab_pin.sym} 880 0 0 0 {name=l16 sig_type=std_logic lab=ramp_short}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {long and narrow: little crowbar on the ramp} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mdetp_short model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l19 sig_type=std_logic lab=sense_short}
C {lab_pin.sym} 880 200 0 0 {name=l20 sig_type=std_logic lab=ramp_short}
C {lab_pin.sym} 920 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {trip near vdd/2} 940 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xsharp_short VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l23 sig_type=std_logic lab=sense_short}
C {lab_pin.sym} 1240 0 0 0 {name=l24 sig_type=std_logic lab=done_short}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 0 0 0 {name=xtiming_short VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 0 0 0 {name=l25 sig_type=std_logic lab=done_short}
C {lab_pin.sym} 1440 0 0 0 {name=l26 sig_type=std_logic lab=timing_short}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cwire_short model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l27 sig_type=std_logic lab=ramp_short}
C {lab_pin.sym} 1600 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rladder_short0 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 sig_type=std_logic lab=feed_short}
C {lab_pin.sym} 2000 30 0 0 {name=l30 sig_type=std_logic lab=short_1}
T {15.7 kohm units} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rladder_short1 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l31 sig_type=std_logic lab=short_1}
C {lab_pin.sym} 2100 30 0 0 {name=l32 sig_type=std_logic lab=short_2}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=Rladder_short2 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l33 sig_type=std_logic lab=short_2}
C {lab_pin.sym} 2200 30 0 0 {name=l34 sig_type=std_logic lab=short_3}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=Rladder_short3 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l35 sig_type=std_logic lab=short_3}
C {lab_pin.sym} 2300 30 0 0 {name=l36 sig_type=std_logic lab=short_4}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rladder_short4 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 sig_type=std_logic lab=short_4}
C {lab_pin.sym} 2400 30 0 0 {name=l38 sig_type=std_logic lab=short_5}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=Rladder_short5 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l39 sig_type=std_logic lab=short_5}
C {lab_pin.sym} 2500 30 0 0 {name=l40 sig_type=std_logic lab=short_6}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=Rladder_short6 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l41 sig_type=std_logic lab=short_6}
C {lab_pin.sym} 2600 30 0 0 {name=l42 sig_type=std_logic lab=short_7}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rladder_short7 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l43 sig_type=std_logic lab=short_7}
C {lab_pin.sym} 2700 30 0 0 {name=l44 sig_type=std_logic lab=short_8}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=Rladder_short8 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l45 sig_type=std_logic lab=short_8}
C {lab_pin.sym} 2800 30 0 0 {name=l46 sig_type=std_logic lab=ramp_short}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mfeed_long model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=feed_long}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mreset_long model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l51 sig_type=std_logic lab=ramp_long}
C {lab_pin.sym} 280 600 0 0 {name=l52 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 320 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mclear_long model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l55 sig_type=std_logic lab=feed_long}
C {lab_pin.sym} 280 800 0 0 {name=l56 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 320 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Cramp_long model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l59 sig_type=std_logic lab=ramp_long}
C {lab_pin.sym} 600 630 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mdetn_long model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 sig_type=std_logic lab=sense_long}
C {lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=ramp_long}
C {lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mdetp_long model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l65 sig_type=std_logic lab=sense_long}
C {lab_pin.sym} 880 800 0 0 {name=l66 sig_type=std_logic lab=ramp_long}
C {lab_pin.sym} 920 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=xsharp_long VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l69 sig_type=std_logic lab=sense_long}
C {lab_pin.sym} 1240 600 0 0 {name=l70 sig_type=std_logic lab=done_long}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 600 0 0 {name=xtiming_long VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 600 0 0 {name=l71 sig_type=std_logic lab=done_long}
C {lab_pin.sym} 1440 600 0 0 {name=l72 sig_type=std_logic lab=timing_long}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Cwire_long model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l73 sig_type=std_logic lab=ramp_long}
C {lab_pin.sym} 1600 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=Rladder_long0 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l75 sig_type=std_logic lab=feed_long}
C {lab_pin.sym} 2000 630 0 0 {name=l76 sig_type=std_logic lab=long_1}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Rladder_long1 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l77 sig_type=std_logic lab=long_1}
C {lab_pin.sym} 2100 630 0 0 {name=l78 sig_type=std_logic lab=long_2}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=Rladder_long2 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l79 sig_type=std_logic lab=long_2}
C {lab_pin.sym} 2200 630 0 0 {name=l80 sig_type=std_logic lab=long_3}
C {sg13g2_pr/rppd.sym} 2300 600 0 0 {name=Rladder_long3 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l81 sig_type=std_logic lab=long_3}
C {lab_pin.sym} 2300 630 0 0 {name=l82 sig_type=std_logic lab=long_4}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Rladder_long4 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l83 sig_type=std_logic lab=long_4}
C {lab_pin.sym} 2400 630 0 0 {name=l84 sig_type=std_logic lab=long_5}
C {sg13g2_pr/rppd.sym} 2500 600 0 0 {name=Rladder_long5 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l85 sig_type=std_logic lab=long_5}
C {lab_pin.sym} 2500 630 0 0 {name=l86 sig_type=std_logic lab=long_6}
C {sg13g2_pr/rppd.sym} 2600 600 0 0 {name=Rladder_long6 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l87 sig_type=std_logic lab=long_6}
C {lab_pin.sym} 2600 630 0 0 {name=l88 sig_type=std_logic lab=long_7}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=Rladder_long7 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l89 sig_type=std_logic lab=long_7}
C {lab_pin.sym} 2700 630 0 0 {name=l90 sig_type=std_logic lab=ramp_long}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 0 1400 0 0 {name=xselect VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 1360 0 0 {name=l91 sig_type=std_logic lab=long}
C {lab_pin.sym} -80 1400 0 0 {name=l92 sig_type=std_logic lab=timing_long}
C {lab_pin.sym} -80 1440 0 0 {name=l93 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 80 1400 0 0 {name=l94 sig_type=std_logic lab=timed}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 1400 0 0 {name=xfast VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1380 0 0 {name=l95 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 1420 0 0 {name=l96 sig_type=std_logic lab=timed}
C {lab_pin.sym} 360 1400 0 0 {name=l97 sig_type=std_logic lab=out}
T {rise straight from in} 340 1440 0 0 0.2 0.2 {}
T {junction areas and perimeters are left to the kit model, which derives them from w, l and ng} -600 -500 0 0 0.25 0.25 {}
T {the long ramp starts when the short one ends, so long can arrive late and the long ladder charges only in long cycles} -600 -460 0 0 0.25 0.25 {}
