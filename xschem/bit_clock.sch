v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -20 -60 -20 {lab=valid}
N -300 20 -60 20 {lab=busy}
N 60 0 140 0 {lab=dly_in}
N 140 0 160 0 {lab=dly_in}
N 160 0 200 0 {lab=dly_in}
N 140 -100 140 0 {lab=dly_in}
N 140 -100 400 -100 {lab=dly_in}
N 400 -100 760 -100 {lab=dly_in}
N -300 100 0 100 {lab=dly_out}
N 0 100 160 100 {lab=dly_out}
N 160 40 160 100 {lab=dly_out}
N 160 40 200 40 {lab=dly_out}
N 320 20 360 20 {lab=clock_next}
N 360 20 420 20 {lab=clock_next}
N 420 20 440 20 {lab=clock_next}
N 520 20 600 20 {lab=clkc}
N 600 20 760 20 {lab=clkc}
N -300 220 0 220 {lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p_valid lab=valid}
C {ipin.sym} -300 20 0 0 {name=p_busy lab=busy}
C {ipin.sym} -300 100 0 0 {name=p_dly_out lab=dly_out}
C {opin.sym} 760 -100 0 0 {name=p_dly_in lab=dly_in}
C {opin.sym} 760 20 0 0 {name=p_clkc lab=clkc}
C {iopin.sym} -300 -200 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 220 0 1 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 0 0 0 {name=xstart VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 20 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 480 20 0 0 {name=xdrive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 420 20 0 0 {name=l1 sig_type=std_logic lab=clock_next}
T {valid or not busy} -60 40 0 0 0.2 0.2 {}
T {low at once on valid} 200 60 0 0 0.2 0.2 {}
T {30 fF comparator clock} 460 60 0 0 0.2 0.2 {}
