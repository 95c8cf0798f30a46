v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_valid lab=valid}
C {ipin.sym} -600 -360 0 0 {name=p_busy lab=busy}
C {ipin.sym} -600 -320 0 0 {name=p_dly_out lab=dly_out}
C {opin.sym} -600 -280 0 0 {name=p_dly_in lab=dly_in}
C {opin.sym} -600 -240 0 0 {name=p_clkc lab=clkc}
C {iopin.sym} -600 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 0 0 0 {name=xstart VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=valid}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=busy}
C {lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=dly_in}
T {valid or not busy} 40 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 0 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -20 0 0 {name=l4 sig_type=std_logic lab=dly_in}
C {lab_pin.sym} 240 20 0 0 {name=l5 sig_type=std_logic lab=dly_out}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=clock_next}
T {low at once on valid} 340 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 0 0 0 {name=xdrive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=clock_next}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=clkc}
T {30 fF comparator clock} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cwire1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=dly_in}
C {lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cwire2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=dly_out}
C {lab_pin.sym} 300 330 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wire} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=Cwire3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l13 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 600 330 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire} 640 340 0 0 0.2 0.2 {}
