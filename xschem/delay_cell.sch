v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -760 0 -670 {lab=vdd}
N 0 -640 20 -640 {lab=vdd}
N 20 -670 20 -640 {lab=vdd}
N 0 -670 20 -670 {lab=vdd}
N 0 -450 0 -360 {lab=vss}
N 0 -480 20 -480 {lab=vss}
N 20 -480 20 -450 {lab=vss}
N 0 -450 20 -450 {lab=vss}
N -400 -560 -80 -560 {lab=in}
N -80 -640 -40 -640 {lab=in}
N -80 -640 -80 -560 {lab=in}
N -80 -560 -80 -480 {lab=in}
N -80 -480 -40 -480 {lab=in}
N 0 -610 0 -560 {lab=feed_short}
N 0 -560 0 -510 {lab=feed_short}
N 0 -560 20 -560 {lab=feed_short}
N 20 -560 170 -560 {lab=feed_short}
N 230 -560 270 -560 {}
N 330 -560 370 -560 {}
N 430 -560 470 -560 {}
N 530 -560 570 -560 {}
N 630 -560 670 -560 {}
N 730 -560 770 -560 {}
N 830 -560 870 -560 {}
N 930 -560 970 -560 {}
N 1030 -560 1080 -560 {lab=ramp_short}
N 1080 -560 1120 -560 {lab=ramp_short}
N 1120 -560 1180 -560 {lab=ramp_short}
N 1180 -560 1360 -560 {lab=ramp_short}
N 1360 -560 1580 -560 {lab=ramp_short}
N 1080 -560 1080 -530 {lab=ramp_short}
N 1080 -470 1080 -360 {lab=vss}
N 1360 -560 1360 -530 {lab=ramp_short}
N 1360 -470 1360 -360 {lab=vss}
N 1340 -500 1360 -500 {lab=vss}
N 1340 -500 1340 -470 {lab=vss}
N 1340 -470 1360 -470 {lab=vss}
N 1660 -760 1660 -670 {lab=vdd}
N 1660 -640 1680 -640 {lab=vdd}
N 1680 -670 1680 -640 {lab=vdd}
N 1660 -670 1680 -670 {lab=vdd}
N 1660 -450 1660 -360 {lab=vss}
N 1660 -480 1680 -480 {lab=vss}
N 1680 -480 1680 -450 {lab=vss}
N 1660 -450 1680 -450 {lab=vss}
N 1580 -640 1620 -640 {lab=ramp_short}
N 1580 -640 1580 -560 {lab=ramp_short}
N 1580 -560 1580 -480 {lab=ramp_short}
N 1580 -480 1620 -480 {lab=ramp_short}
N 1660 -610 1660 -560 {lab=sense_short}
N 1660 -560 1660 -510 {lab=sense_short}
N 1660 -560 1740 -560 {lab=sense_short}
N 1740 -560 1780 -560 {lab=sense_short}
N 1860 -560 1880 -560 {lab=done_short}
N 1880 -560 1980 -560 {lab=done_short}
N -400 -760 0 -760 {lab=vdd}
N 0 -760 1660 -760 {lab=vdd}
N -400 -360 0 -360 {lab=vss}
N 0 -360 1080 -360 {lab=vss}
N 1080 -360 1180 -360 {lab=vss}
N 1180 -360 1360 -360 {lab=vss}
N 1360 -360 1660 -360 {lab=vss}
N 2060 -560 2100 -560 {lab=timing_short}
N 0 -160 0 -70 {lab=vdd}
N 0 -40 20 -40 {lab=vdd}
N 20 -70 20 -40 {lab=vdd}
N 0 -70 20 -70 {lab=vdd}
N 0 150 0 240 {lab=vss}
N 0 120 20 120 {lab=vss}
N 20 120 20 150 {lab=vss}
N 0 150 20 150 {lab=vss}
N -400 40 -80 40 {lab=timing_short}
N -80 -40 -40 -40 {lab=timing_short}
N -80 -40 -80 40 {lab=timing_short}
N -80 40 -80 120 {lab=timing_short}
N -80 120 -40 120 {lab=timing_short}
N 0 -10 0 40 {lab=feed_long}
N 0 40 0 90 {lab=feed_long}
N 0 40 20 40 {lab=feed_long}
N 20 40 170 40 {lab=feed_long}
N 230 40 270 40 {}
N 330 40 370 40 {}
N 430 40 470 40 {}
N 530 40 570 40 {}
N 630 40 670 40 {}
N 730 40 770 40 {}
N 830 40 870 40 {}
N 930 40 1080 40 {lab=ramp_long}
N 1080 40 1120 40 {lab=ramp_long}
N 1120 40 1180 40 {lab=ramp_long}
N 1180 40 1360 40 {lab=ramp_long}
N 1360 40 1580 40 {lab=ramp_long}
N 1080 40 1080 70 {lab=ramp_long}
N 1080 130 1080 240 {lab=vss}
N 1360 40 1360 70 {lab=ramp_long}
N 1360 130 1360 240 {lab=vss}
N 1340 100 1360 100 {lab=vss}
N 1340 100 1340 130 {lab=vss}
N 1340 130 1360 130 {lab=vss}
N 1660 -160 1660 -70 {lab=vdd}
N 1660 -40 1680 -40 {lab=vdd}
N 1680 -70 1680 -40 {lab=vdd}
N 1660 -70 1680 -70 {lab=vdd}
N 1660 150 1660 240 {lab=vss}
N 1660 120 1680 120 {lab=vss}
N 1680 120 1680 150 {lab=vss}
N 1660 150 1680 150 {lab=vss}
N 1580 -40 1620 -40 {lab=ramp_long}
N 1580 -40 1580 40 {lab=ramp_long}
N 1580 40 1580 120 {lab=ramp_long}
N 1580 120 1620 120 {lab=ramp_long}
N 1660 -10 1660 40 {lab=sense_long}
N 1660 40 1660 90 {lab=sense_long}
N 1660 40 1740 40 {lab=sense_long}
N 1740 40 1780 40 {lab=sense_long}
N 1860 40 1880 40 {lab=done_long}
N 1880 40 1980 40 {lab=done_long}
N -400 -160 0 -160 {lab=vdd}
N 0 -160 1660 -160 {lab=vdd}
N -400 240 0 240 {lab=vss}
N 0 240 1080 240 {lab=vss}
N 1080 240 1180 240 {lab=vss}
N 1180 240 1360 240 {lab=vss}
N 1360 240 1660 240 {lab=vss}
N 2000 -80 2040 -80 {lab=long}
N 2040 -80 2040 0 {lab=long}
N 2040 0 2080 0 {lab=long}
N 2060 40 2080 40 {lab=timing_long}
N 2240 40 2300 40 {lab=timed}
N 2300 40 2360 40 {lab=timed}
N 2480 20 2600 20 {lab=out}
C {ipin.sym} -400 -560 0 0 {name=p_in lab=in}
C {ipin.sym} 2000 -80 0 0 {name=p_long lab=long}
C {opin.sym} 2600 20 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -360 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -640 0 0 {name=Mfeed_short model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -500 0 1 {name=Mreset_short model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -480 0 0 {name=Mclear_short model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 -500 0 0 {name=Cramp_short model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -480 0 0 {name=Mdetn_short model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -640 0 0 {name=Mdetp_short model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 -560 0 0 {name=xsharp_short VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2020 -560 0 0 {name=xtiming_short VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 200 -560 3 0 {name=Rladder_short0 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -560 3 0 {name=Rladder_short1 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -560 3 0 {name=Rladder_short2 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -560 3 0 {name=Rladder_short3 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -560 3 0 {name=Rladder_short4 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -560 3 0 {name=Rladder_short5 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 -560 3 0 {name=Rladder_short6 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -560 3 0 {name=Rladder_short7 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -560 3 0 {name=Rladder_short8 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -40 0 0 {name=Mfeed_long model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 1 {name=Mreset_long model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=Mclear_long model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 100 0 0 {name=Cramp_long model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 120 0 0 {name=Mdetn_long model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -40 0 0 {name=Mdetp_long model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 40 0 0 {name=xsharp_long VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2020 40 0 0 {name=xtiming_long VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 200 40 3 0 {name=Rladder_long0 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 40 3 0 {name=Rladder_long1 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 40 3 0 {name=Rladder_long2 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 40 3 0 {name=Rladder_long3 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 40 3 0 {name=Rladder_long4 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 40 3 0 {name=Rladder_long5 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 40 3 0 {name=Rladder_long6 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 40 3 0 {name=Rladder_long7 model=rppd w=0.5e-6 l=30u b=0 m=1 body=vss spiceprefix=X}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2160 40 0 0 {name=xselect VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2420 20 0 0 {name=xfast VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1400 -500 2 0 {name=l1 sig_type=std_logic lab=in}
C {lab_wire.sym} 1120 -560 0 0 {name=l2 sig_type=std_logic lab=ramp_short}
C {lab_wire.sym} 1740 -560 0 0 {name=l3 sig_type=std_logic lab=sense_short}
C {lab_wire.sym} 1880 -560 0 0 {name=l4 sig_type=std_logic lab=done_short}
C {lab_wire.sym} 20 -560 0 0 {name=l5 sig_type=std_logic lab=feed_short}
C {lab_pin.sym} 2100 -560 2 0 {name=l6 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} -400 40 0 0 {name=l7 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 1400 100 2 0 {name=l8 sig_type=std_logic lab=timing_short}
C {lab_wire.sym} 1120 40 0 0 {name=l9 sig_type=std_logic lab=ramp_long}
C {lab_wire.sym} 1740 40 0 0 {name=l10 sig_type=std_logic lab=sense_long}
C {lab_wire.sym} 1880 40 0 0 {name=l11 sig_type=std_logic lab=done_long}
C {lab_wire.sym} 20 40 0 0 {name=l12 sig_type=std_logic lab=feed_long}
C {lab_pin.sym} -400 -160 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 80 0 0 {name=l15 sig_type=std_logic lab=timing_short}
C {lab_pin.sym} 2360 0 0 0 {name=l16 sig_type=std_logic lab=in}
C {lab_wire.sym} 2300 40 0 0 {name=l17 sig_type=std_logic lab=timed}
C {lab_wire.sym} 2080 40 0 0 {name=l18 sig_type=std_logic lab=timing_long}
T {ron well below the ladder} -330 -660 0 0 0.2 0.2 {}
T {empties the ladder too: no history} -330 -460 0 0 0.2 0.2 {}
T {15.7 kohm units} 30 -550 0 0 0.2 0.2 {}
T {3.1 um: about 15 fF, which with the drawn ramp wiring (8 fF) gives the delay of the first sizing} 960 -430 0 0 0.2 0.2 {}
T {empties the ramp in 0.3 ns, ss} 1300 -430 0 0 0.2 0.2 {}
T {trip near vdd/2} 1700 -710 0 0 0.2 0.2 {}
T {long and narrow: little crowbar on the ramp} 1700 -430 0 0 0.2 0.2 {}
T {rise straight from in} 2360 80 0 0 0.2 0.2 {}
T {junction areas and perimeters are left to the kit model, which derives them from w, l and ng} -400 -900 0 0 0.25 0.25 {}
T {the long ramp starts when the short one ends, so long can arrive late and the long ladder charges only in long cycles} -400 -860 0 0 0.25 0.25 {}
