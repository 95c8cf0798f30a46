v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -600 80 -600 {lab=clk}
N 160 -600 200 -600 {lab=clkb}
N 200 -600 240 -600 {lab=clkb}
N 240 -600 320 -600 {lab=clkb}
N 360 -760 360 -630 {lab=vdd}
N 360 -600 380 -600 {lab=vdd}
N 380 -630 380 -600 {lab=vdd}
N 360 -630 380 -630 {lab=vdd}
N 220 -520 220 -470 {lab=tail}
N 220 -520 300 -520 {lab=tail}
N 300 -520 360 -520 {lab=tail}
N 360 -520 500 -520 {lab=tail}
N 500 -520 500 -470 {lab=tail}
N 360 -570 360 -520 {lab=tail}
N 120 -520 220 -520 {lab=tail}
N -300 -440 0 -440 {lab=inp}
N 0 -440 180 -440 {lab=inp}
N -300 -700 -160 -700 {lab=inn}
N -160 -700 580 -700 {lab=inn}
N 580 -700 580 -440 {lab=inn}
N 540 -440 580 -440 {lab=inn}
N 220 -410 220 -300 {lab=dp}
N 220 -300 220 -240 {lab=dp}
N 220 -240 220 -180 {lab=dp}
N 220 -180 220 -60 {lab=dp}
N 500 -410 500 -360 {lab=dn}
N 500 -360 500 -320 {lab=dn}
N 500 -320 500 -280 {lab=dn}
N 500 -280 500 -230 {lab=dn}
N 120 -300 220 -300 {lab=dp}
N 60 -330 80 -330 {lab=vdd}
N 60 -330 60 -300 {lab=vdd}
N 60 -300 60 -270 {lab=vdd}
N 60 -270 80 -270 {lab=vdd}
N 60 -300 80 -300 {lab=vdd}
N 500 -280 600 -280 {lab=dn}
N 640 -310 660 -310 {lab=vdd}
N 660 -310 660 -280 {lab=vdd}
N 660 -280 660 -250 {lab=vdd}
N 640 -250 660 -250 {lab=vdd}
N 640 -280 660 -280 {lab=vdd}
N 120 -180 120 -160 {lab=dp}
N 120 -180 220 -180 {lab=dp}
N 120 -100 120 0 {lab=vss}
N 120 -130 140 -130 {lab=vss}
N 140 -130 140 -100 {lab=vss}
N 120 -100 140 -100 {lab=vss}
N 500 -170 500 0 {lab=vss}
N 480 -200 500 -200 {lab=vss}
N 480 -200 480 -170 {lab=vss}
N 480 -170 500 -170 {lab=vss}
N 960 -760 960 -610 {lab=vdd}
N 960 -580 980 -580 {lab=vdd}
N 980 -610 980 -580 {lab=vdd}
N 960 -610 980 -610 {lab=vdd}
N 1160 -760 1160 -610 {lab=vdd}
N 1140 -580 1160 -580 {lab=vdd}
N 1140 -610 1140 -580 {lab=vdd}
N 1140 -610 1160 -610 {lab=vdd}
N 1360 -760 1360 -610 {lab=vdd}
N 1360 -580 1380 -580 {lab=vdd}
N 1380 -610 1380 -580 {lab=vdd}
N 1360 -610 1380 -610 {lab=vdd}
N 1560 -760 1560 -610 {lab=vdd}
N 1540 -580 1560 -580 {lab=vdd}
N 1540 -610 1540 -580 {lab=vdd}
N 1540 -610 1560 -610 {lab=vdd}
N 1160 -150 1160 0 {lab=vss}
N 1160 -180 1180 -180 {lab=vss}
N 1180 -180 1180 -150 {lab=vss}
N 1160 -150 1180 -150 {lab=vss}
N 1360 -150 1360 0 {lab=vss}
N 1360 -180 1380 -180 {lab=vss}
N 1380 -180 1380 -150 {lab=vss}
N 1360 -150 1380 -150 {lab=vss}
N 1160 -550 1160 -500 {lab=lp}
N 1160 -500 1160 -470 {lab=lp}
N 1160 -470 1160 -450 {lab=lp}
N 1360 -550 1360 -520 {lab=ln}
N 1360 -520 1360 -490 {lab=ln}
N 1360 -490 1360 -450 {lab=ln}
N 1200 -580 1200 -520 {lab=ln}
N 1200 -520 1200 -420 {lab=ln}
N 1320 -580 1320 -500 {lab=lp}
N 1320 -500 1320 -460 {lab=lp}
N 1320 -460 1320 -420 {lab=lp}
N 1160 -500 1320 -500 {lab=lp}
N 1200 -520 1360 -520 {lab=ln}
N 960 -550 960 -500 {lab=lp}
N 960 -500 1160 -500 {lab=lp}
N 1560 -550 1560 -520 {lab=ln}
N 1360 -520 1560 -520 {lab=ln}
N 1160 -390 1160 -300 {lab=midp}
N 1160 -300 1160 -210 {lab=midp}
N 1360 -390 1360 -300 {lab=midn}
N 1360 -300 1360 -210 {lab=midn}
N 500 -360 760 -360 {lab=dn}
N 760 -360 1040 -360 {lab=dn}
N 1040 -360 1040 -180 {lab=dn}
N 1040 -180 1120 -180 {lab=dn}
N 220 -60 300 -60 {lab=dp}
N 300 -60 1280 -60 {lab=dp}
N 1280 -180 1280 -60 {lab=dp}
N 1280 -180 1320 -180 {lab=dp}
N 1320 -460 1660 -460 {lab=lp}
N 1660 -460 1780 -460 {lab=lp}
N 1560 -520 1700 -520 {lab=ln}
N 1700 -580 1700 -520 {lab=ln}
N 1700 -580 1740 -580 {lab=ln}
N 1740 -580 1780 -580 {lab=ln}
N 1860 -460 1940 -460 {lab=outp}
N 1940 -500 1940 -460 {lab=outp}
N 1940 -500 2000 -500 {lab=outp}
N 1860 -580 1940 -580 {lab=outn}
N 1940 -580 1940 -540 {lab=outn}
N 1940 -540 2000 -540 {lab=outn}
N 1940 -460 1940 -420 {lab=outp}
N 1940 -420 2300 -420 {lab=outp}
N 1940 -620 1940 -580 {lab=outn}
N 1940 -620 2300 -620 {lab=outn}
N 2120 -520 2300 -520 {lab=valid}
N -300 -760 360 -760 {lab=vdd}
N 360 -760 960 -760 {lab=vdd}
N 960 -760 1160 -760 {lab=vdd}
N 1160 -760 1360 -760 {lab=vdd}
N 1360 -760 1560 -760 {lab=vdd}
N -300 0 120 0 {lab=vss}
N 120 0 300 0 {lab=vss}
N 300 0 500 0 {lab=vss}
N 500 0 1160 0 {lab=vss}
N 1160 0 1360 0 {lab=vss}
C {ipin.sym} -300 -440 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 -700 0 0 {name=p_inn lab=inn}
C {ipin.sym} -300 -600 0 0 {name=p_clk lab=clk}
C {opin.sym} 2300 -420 0 0 {name=p_outp lab=outp}
C {opin.sym} 2300 -620 0 0 {name=p_outn lab=outn}
C {opin.sym} 2300 -520 0 0 {name=p_valid lab=valid}
C {iopin.sym} -300 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 120 -600 0 0 {name=xclkb VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -600 0 0 {name=Mtail model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=Minp model=sg13_lv_pmos w=12u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -440 0 1 {name=Minn model=sg13_lv_pmos w=12u l=0.13u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 1 {name=Mcapp model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -280 0 0 {name=Mcapn model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -130 0 0 {name=Mrstp model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 1 {name=Mrstn model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -180 0 0 {name=Mip model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -180 0 0 {name=Min model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -420 0 1 {name=Mlnp model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=Mlnn model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -580 0 1 {name=Mlpp model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -580 0 0 {name=Mlpn model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -580 0 0 {name=Mrlp model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -580 0 1 {name=Mrln model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 -460 0 0 {name=xoutp VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 -580 0 0 {name=xoutn VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2060 -520 2 1 {name=xvalid VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cpara.sym} 120 -490 0 0 {name=Cwtail model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 -30 0 0 {name=Cwdp model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -330 0 0 {name=Cwdn model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 -430 0 0 {name=Cwlp model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1740 -610 2 0 {name=Cwln model=cparasitic C=1.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 -570 0 0 {name=Cwclkb model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -410 0 0 {name=Cwinp model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 -670 0 0 {name=Cwinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 -440 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -440 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -310 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -130 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 -200 2 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1160 -420 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -420 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -580 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1600 -580 2 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 -460 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -640 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -540 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -380 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -640 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 -240 0 0 {name=l18 sig_type=std_logic lab=dp}
C {lab_wire.sym} 500 -320 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_wire.sym} 300 -520 0 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1160 -470 0 0 {name=l21 sig_type=std_logic lab=lp}
C {lab_wire.sym} 1360 -490 0 0 {name=l22 sig_type=std_logic lab=ln}
C {lab_wire.sym} 1160 -300 0 0 {name=l23 sig_type=std_logic lab=midp}
C {lab_wire.sym} 1360 -300 0 0 {name=l24 sig_type=std_logic lab=midn}
C {lab_wire.sym} 200 -600 0 0 {name=l25 sig_type=std_logic lab=clkb}
T {clkb for tail and preamp reset} 60 -560 0 0 0.2 0.2 {}
T {narrow tail: limits current, sets the integration time} 400 -650 0 0 0.2 0.2 {}
T {about 18 fF gate: top-plate budget} 240 -400 0 0 0.2 0.2 {}
T {matches Minp} 600 -480 0 0 0.2 0.2 {}
T {pmos gate capacitor: sets noise bandwidth} -260 -250 0 0 0.2 0.2 {}
T {matches Mcapp} 700 -240 0 0 0.2 0.2 {}
T {clears dp while clk is low} -260 -90 0 0 0.2 0.2 {}
T {clears dn while clk is low} 560 -150 0 0 0.2 0.2 {}
T {precharge: valid falls within 0.3 ns} 860 -690 0 0 0.2 0.2 {}
T {latch pull-up} 1230 -690 0 0 0.2 0.2 {}
T {latch pull-down} 1460 -430 0 0 0.2 0.2 {}
T {long: its mismatch dominated the offset} 820 -140 0 0 0.2 0.2 {}
T {matches Mip} 1400 -140 0 0 0.2 0.2 {}
T {equal loads keep the latch symmetric} 1740 -410 0 0 0.2 0.2 {}
T {either output resolved} 2000 -470 0 0 0.2 0.2 {}
T {pair source strap} 20 -500 0 0 0.2 0.2 {}
T {gate routing} -120 -400 0 0 0.2 0.2 {}
T {as, ad, ps and pd are left at 0, so the kit model computes them from w, l and ng} -300 -880 0 0 0.2 0.2 {}
