v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_in lab=in}
C {iopin.sym} -600 -380 0 0 {name=p_cross lab=cross}
C {iopin.sym} -600 -360 0 0 {name=p_out lab=out}
C {ipin.sym} -600 -320 0 0 {name=p_sample lab=sample}
C {opin.sym} -600 -280 0 0 {name=p_boot lab=boot}
C {iopin.sym} -600 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw model=sg13_lv_nmos w=12u l=0.13u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=boot}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {main switch: ron 150 ohm at vin 0.9 v, ss} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mcross model=sg13_lv_nmos w=12u l=0.13u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lx1 sig_type=std_logic lab=cross}
C {lab_pin.sym} -20 -300 0 0 {name=lx2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=lx3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -300 0 0 {name=lx4 sig_type=std_logic lab=vss}
T {always off, from the other side's input: its leakage matches the other switch's, so hold leakage cancels differentially} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cboost model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=cbot}
T {about 10x the boot node load} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Min model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=boot}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {lifts cbot to vin, 1u: less of the turn-off drag on cbot reaches the input} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mchgn model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=sample_late}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {8u: carries the boot charging current with under 30 mv drop} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mchgp model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=ctop}
T {well on ctop, which rises above vdd} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mgate model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=boot}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=ctop}
T {weaker than the turn-off stack, and wider drags cbot at turn-off} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mpgoff model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=boot}
C {lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 320 300 0 0 {name=l26 sig_type=std_logic lab=ctop}
T {turns mgate off once boot falls} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Mpgup model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 300 0 0 {name=l28 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1220 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {keeper for start-up} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mpgdn1 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=sample}
C {lab_pin.sym} 620 330 0 0 {name=l33 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 620 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {starts the turn-on against mpgoff, no wider: sample kicks pgate} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mpgdn2 model=sg13_lv_nmos w=0.15u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 300 0 0 {name=l36 sig_type=std_logic lab=boot}
C {lab_pin.sym} 920 330 0 0 {name=l37 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 920 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {long and weak: holds pgate at vin only} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Moff1 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=boot}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=off1}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {stack of three: no vds above vdd} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Moff2 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l43 sig_type=std_logic lab=off1}
C {lab_pin.sym} 280 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l45 sig_type=std_logic lab=off2}
C {lab_pin.sym} 320 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {turn-off within 200 ps} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Moff3 model=sg13_lv_nmos w=8u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l47 sig_type=std_logic lab=off2}
C {lab_pin.sym} 580 600 0 0 {name=l48 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 620 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {turn-off within 200 ps} 640 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 600 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 600 0 0 {name=l51 sig_type=std_logic lab=sample}
C {lab_pin.sym} 940 600 0 0 {name=l52 sig_type=std_logic lab=sample_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 600 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l53 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1240 600 0 0 {name=l54 sig_type=std_logic lab=sample_early}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1500 600 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=l63 sig_type=std_logic lab=sample_early}
C {lab_pin.sym} 1540 600 0 0 {name=l64 sig_type=std_logic lab=sample_late}
T {cbot is let go about 0.5 ns after sample rises, once boot has charged, because an earlier release lets the boost current pull it below ground. at turn-off the same delay keeps mchgn from pulling the input low through min while msw is still on.} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l55 sig_type=std_logic lab=boot}
C {lab_pin.sym} 0 930 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l57 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 300 930 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l59 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 600 930 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 900 930 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire} 940 940 0 0 0.2 0.2 {}
T {junction areas and perimeters are left to the kit model, which derives them from w, l and ng} -600 -500 0 0 0.25 0.25 {}
