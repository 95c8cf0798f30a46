v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p_clk lab=clk}
C {opin.sym} -600 -280 0 0 {name=p_outp lab=outp}
C {opin.sym} -600 -240 0 0 {name=p_outn lab=outn}
C {opin.sym} -600 -200 0 0 {name=p_valid lab=valid}
C {iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -400 0 0 {name=xclkb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=clkb}
T {clkb for tail and preamp reset} -40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtail model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {narrow tail: limits current, sets the integration time} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Minp model=sg13_lv_pmos w=12u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l7 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 200 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {about 18 fF gate: top-plate budget} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Minn model=sg13_lv_pmos w=12u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l11 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 200 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {matches Minp} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mcapp model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l16 sig_type=std_logic lab=dp}
C {lab_pin.sym} 920 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {pmos gate capacitor: sets noise bandwidth} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mcapn model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {matches Mcapp} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mrstp model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {clears dp while clk is low} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mrstn model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {clears dn while clk is low} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=Mip model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l31 sig_type=std_logic lab=midp}
C {lab_pin.sym} 280 700 0 0 {name=l32 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 730 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l34 sig_type=std_logic lab=vss}
T {long: its mismatch dominated the offset} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Min model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l35 sig_type=std_logic lab=midn}
C {lab_pin.sym} 580 700 0 0 {name=l36 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 730 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches Mip} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=Mlnp model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l39 sig_type=std_logic lab=lp}
C {lab_pin.sym} 880 700 0 0 {name=l40 sig_type=std_logic lab=ln}
C {lab_pin.sym} 920 730 0 0 {name=l41 sig_type=std_logic lab=midp}
C {lab_pin.sym} 920 700 0 0 {name=l42 sig_type=std_logic lab=vss}
T {latch pull-down} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Mlnn model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l43 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1180 700 0 0 {name=l44 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 730 0 0 {name=l45 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1220 700 0 0 {name=l46 sig_type=std_logic lab=vss}
T {latch pull-down} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mlpp model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l47 sig_type=std_logic lab=lp}
C {lab_pin.sym} 880 1000 0 0 {name=l48 sig_type=std_logic lab=ln}
C {lab_pin.sym} 920 970 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {latch pull-up} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mlpn model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l51 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1180 1000 0 0 {name=l52 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 970 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {latch pull-up} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mrlp model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l55 sig_type=std_logic lab=lp}
C {lab_pin.sym} 280 1000 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 970 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {precharge: valid falls within 0.3 ns} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mrln model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l59 sig_type=std_logic lab=ln}
C {lab_pin.sym} 580 1000 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 970 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {precharge: valid falls within 0.3 ns} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1300 0 0 {name=xoutp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1300 0 0 {name=l63 sig_type=std_logic lab=lp}
C {lab_pin.sym} 340 1300 0 0 {name=l64 sig_type=std_logic lab=outp}
T {equal loads keep the latch symmetric} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1300 0 0 {name=xoutn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 1300 0 0 {name=l65 sig_type=std_logic lab=ln}
C {lab_pin.sym} 640 1300 0 0 {name=l66 sig_type=std_logic lab=outn}
T {} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 1300 0 0 {name=xvalid VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 1280 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1320 0 0 {name=l68 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 1300 0 0 {name=l69 sig_type=std_logic lab=valid}
T {either output resolved} 860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=Cwtail model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l70 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 30 0 0 {name=l71 sig_type=std_logic lab=vss}
T {pair source strap} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 0 0 0 {name=Cwdp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 -30 0 0 {name=l72 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1650 30 0 0 {name=l73 sig_type=std_logic lab=vss}
T {} 1670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cwdn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1800 30 0 0 {name=l75 sig_type=std_logic lab=vss}
T {} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 0 0 0 {name=Cwlp model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1950 -30 0 0 {name=l76 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1950 30 0 0 {name=l77 sig_type=std_logic lab=vss}
T {} 1970 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=Cwln model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l78 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2100 30 0 0 {name=l79 sig_type=std_logic lab=vss}
T {} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 0 0 0 {name=Cwclkb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l80 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2250 30 0 0 {name=l81 sig_type=std_logic lab=vss}
T {} 2270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=Cwinp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l82 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2400 30 0 0 {name=l83 sig_type=std_logic lab=vss}
T {gate routing} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 0 0 0 {name=Cwinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 -30 0 0 {name=l84 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2550 30 0 0 {name=l85 sig_type=std_logic lab=vss}
T {} 2570 40 0 0 0.2 0.2 {}
T {as, ad, ps and pd are left at 0, so the kit model computes them from w, l and ng} -600 -600 0 0 0.2 0.2 {}
