v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -400 -450 -400 {lab=in}
N -450 -400 -450 -330 {lab=in}
N -450 -270 -450 -100 {lab=cbot}
N 0 -640 0 -570 {lab=vdd}
N 0 -540 20 -540 {lab=ctop}
N 20 -540 20 -510 {lab=ctop}
N 0 -510 20 -510 {lab=ctop}
N 0 -510 0 -460 {lab=ctop}
N 0 -460 0 -400 {lab=ctop}
N 0 -400 0 -330 {lab=ctop}
N 0 -270 0 -200 {lab=cbot}
N 0 -200 0 -100 {lab=cbot}
N 0 -100 0 -50 {lab=cbot}
N 0 10 0 240 {lab=vss}
N 0 -20 20 -20 {lab=vss}
N 20 -20 20 10 {lab=vss}
N 0 10 20 10 {lab=vss}
N 300 -460 300 -410 {lab=ctop}
N 300 -380 320 -380 {lab=ctop}
N 320 -410 320 -380 {lab=ctop}
N 300 -410 320 -410 {lab=ctop}
N 300 -350 300 -300 {lab=pgate}
N 300 -300 300 -270 {lab=pgate}
N 300 -270 300 -250 {lab=pgate}
N 300 -190 300 -100 {lab=cbot}
N 540 -640 540 -410 {lab=vdd}
N 520 -380 540 -380 {lab=vdd}
N 520 -410 520 -380 {lab=vdd}
N 520 -410 540 -410 {lab=vdd}
N 300 -300 540 -300 {lab=pgate}
N 540 -350 540 -300 {lab=pgate}
N 540 -300 540 -250 {lab=pgate}
N 540 -190 540 -100 {lab=cbot}
N 800 -460 800 -410 {lab=ctop}
N 800 -380 820 -380 {lab=ctop}
N 820 -410 820 -380 {lab=ctop}
N 800 -410 820 -410 {lab=ctop}
N 540 -300 680 -300 {lab=pgate}
N 680 -300 720 -300 {lab=pgate}
N 720 -380 720 -300 {lab=pgate}
N 720 -380 760 -380 {lab=pgate}
N 800 -350 800 -300 {lab=boot}
N 800 -300 800 -250 {lab=boot}
N 800 -190 800 -160 {lab=off1}
N 800 -160 800 -130 {lab=off1}
N 800 -70 800 -40 {lab=off2}
N 800 -40 800 -10 {lab=off2}
N 800 50 800 240 {lab=vss}
N 800 20 820 20 {lab=vss}
N 820 20 820 50 {lab=vss}
N 800 50 820 50 {lab=vss}
N 0 -460 140 -460 {lab=ctop}
N 140 -460 300 -460 {lab=ctop}
N 300 -460 800 -460 {lab=ctop}
N -450 -100 0 -100 {lab=cbot}
N 0 -100 140 -100 {lab=cbot}
N 140 -100 300 -100 {lab=cbot}
N 300 -100 540 -100 {lab=cbot}
N 800 -300 920 -300 {lab=boot}
N 920 -300 1000 -300 {lab=boot}
N 1000 -300 1160 -300 {lab=boot}
N 1000 -420 1000 -300 {lab=boot}
N 1000 -420 1500 -420 {lab=boot}
N 1200 -360 1200 -330 {lab=in}
N 1200 -270 1200 -240 {lab=out}
N 1200 -240 1200 -210 {lab=out}
N 1200 -240 1500 -240 {lab=out}
N 1200 -150 1200 -100 {lab=cross}
N 1200 -100 1500 -100 {lab=cross}
N -900 100 -800 100 {lab=sample}
N -720 100 -660 100 {lab=sample_b}
N -660 100 -580 100 {lab=sample_b}
N -500 100 -460 100 {lab=sample_early}
N -460 100 -360 100 {lab=sample_early}
N -280 100 -200 100 {lab=sample_late}
N -200 100 -80 100 {lab=sample_late}
N -80 -20 -80 100 {lab=sample_late}
N -80 -20 -40 -20 {lab=sample_late}
N -900 -640 0 -640 {lab=vdd}
N 0 -640 540 -640 {lab=vdd}
N -900 240 0 240 {lab=vss}
N 0 240 800 240 {lab=vss}
C {iopin.sym} -900 -400 0 1 {name=p_in lab=in}
C {iopin.sym} 1500 -100 0 0 {name=p_cross lab=cross}
C {iopin.sym} 1500 -240 0 0 {name=p_out lab=out}
C {ipin.sym} -900 100 0 0 {name=p_sample lab=sample}
C {opin.sym} 1500 -420 0 0 {name=p_boot lab=boot}
C {iopin.sym} -900 -640 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -900 240 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -300 0 0 {name=Msw model=sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 2 0 {name=Mcross model=sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cboost model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -470 -300 0 0 {name=Min model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=Mchgn model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -540 0 0 {name=Mchgp model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -380 0 0 {name=Mgate model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -380 0 0 {name=Mpgoff model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 1 {name=Mpgup model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -220 0 1 {name=Mpgdn1 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -220 0 0 {name=Mpgdn2 model=sg13_lv_nmos w=0.15u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -220 0 0 {name=Moff1 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=Moff2 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=Moff3 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -760 100 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -540 100 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -320 100 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -490 -300 0 0 {name=l1 sig_type=std_logic lab=boot}
C {lab_pin.sym} -450 -300 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -540 0 0 {name=l3 sig_type=std_logic lab=boot}
C {lab_pin.sym} 260 -380 0 0 {name=l4 sig_type=std_logic lab=boot}
C {lab_pin.sym} 260 -220 0 0 {name=l5 sig_type=std_logic lab=boot}
C {lab_pin.sym} 300 -220 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -380 2 0 {name=l7 sig_type=std_logic lab=sample}
C {lab_pin.sym} 580 -220 2 0 {name=l8 sig_type=std_logic lab=sample}
C {lab_pin.sym} 540 -220 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -220 0 0 {name=l10 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 760 -100 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 20 0 0 {name=l12 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 800 -220 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -100 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -360 2 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 -300 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -180 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 -400 0 0 {name=l23 sig_type=std_logic lab=ctop}
C {lab_wire.sym} 0 -200 0 0 {name=l24 sig_type=std_logic lab=cbot}
C {lab_wire.sym} 300 -270 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 800 -160 0 0 {name=l26 sig_type=std_logic lab=off1}
C {lab_wire.sym} 800 -40 0 0 {name=l27 sig_type=std_logic lab=off2}
C {lab_wire.sym} -660 100 0 0 {name=l28 sig_type=std_logic lab=sample_b}
C {lab_wire.sym} -460 100 0 0 {name=l29 sig_type=std_logic lab=sample_early}
C {lab_wire.sym} -200 100 0 0 {name=l30 sig_type=std_logic lab=sample_late}
T {lifts cbot to vin, 1u: less of the turn-off} -870 -260 0 0 0.2 0.2 {}
T {drag on cbot reaches the input} -870 -240 0 0 0.2 0.2 {}
T {well on ctop, which rises above vdd} 40 -500 0 0 0.2 0.2 {}
T {about 30x the boot node load: boost near 1.08 v at ss} 30 -250 0 0 0.2 0.2 {}
T {8u: carries the boot charging current} 40 20 0 0 0.2 0.2 {}
T {with under 30 mv drop} 40 40 0 0 0.2 0.2 {}
T {turns mgate off once boot falls} 340 -450 0 0 0.2 0.2 {}
T {long and weak: holds pgate at vin only} 160 -160 0 0 0.2 0.2 {}
T {keeper for start-up} 600 -440 0 0 0.2 0.2 {}
T {starts the turn-on against mpgoff,} 580 -160 0 0 0.2 0.2 {}
T {no wider: sample kicks pgate} 580 -140 0 0 0.2 0.2 {}
T {weaker than the turn-off stack, and} 840 -440 0 0 0.2 0.2 {}
T {wider drags cbot at turn-off} 840 -420 0 0 0.2 0.2 {}
T {stack of three: no vds above vdd} 900 -200 0 0 0.2 0.2 {}
T {turn-off within 200 ps} 900 -60 0 0 0.2 0.2 {}
T {main switch, 4.5u: the plate settles a full-scale step in the 15 ns track of 10 ms/s. no wider,} 1240 -370 0 0 0.2 0.2 {}
T {because the cross device must match it and its leakage in the first hold sets the hot cubic term} 1240 -350 0 0 0.2 0.2 {}
T {always off, from the other side's input: its leakage} 1100 -20 0 0 0.2 0.2 {}
T {matches the other switch's, so hold leakage cancels differentially} 1100 0 0 0 0.2 0.2 {}
T {cbot is let go about 0.5 ns after sample rises, once boot has charged, because an earlier release} -880 300 0 0 0.2 0.2 {}
T {lets the boost current pull it below ground. at turn-off the same delay keeps mchgn from pulling} -880 320 0 0 0.2 0.2 {}
T {the input low through min while msw is still on.} -880 340 0 0 0.2 0.2 {}
T {junction areas and perimeters are left to the kit model, which derives them from w, l and ng} -900 -800 0 0 0.25 0.25 {}
