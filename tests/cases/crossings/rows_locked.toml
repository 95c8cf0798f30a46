[[spec]]
name = "margin"
figure = "adc_timing.margin_ns"
min = 20
unit = "ns"

[[spec]]
name = "step"
figure = "cdac_step.step_lsb"
min = 0.4
max = 0.6
unit = "LSB"

[[spec]]
name = "faster"
figure = "adc_timing.margin_ns"
max = 1
stretch = true
