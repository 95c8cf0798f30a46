* stands for converter.spice
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=250p
