[[spec]]
name = "tap_error"
figure = "adc.tap_error_lsb"
max = 0.25
