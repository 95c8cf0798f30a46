include = "rows_locked.toml"

[[spec]]
name = "bit_cycle"
figure = "delay_cell_timing.cycle_ns"
max = 12
unit = "ns"

[[spec]]
name = "shift"
figure = "comparator_offset.offset_shift_mv"
max = 7.03
unit = "mV"
samples = 30
statistic = "3sigma"
