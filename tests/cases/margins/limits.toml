# margins test case: three corners, one row of each kind of limit
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "step"
figure = "tdc.step_ps"
max = 4
unit = "ps"
about = "step"

[[spec]]
name = "f_max"
figure = "dco.f_max_ghz"
min = 4.0
unit = "GHz"
about = "highest frequency"

[[spec]]
name = "duty"
figure = "outbuf.duty_pct"
min = 45
max = 55
unit = "%"
about = "duty"

[[spec]]
name = "dnl"
figure = "tdc_mc.dnl_lsb"
max = 0.5
unit = "LSB"
corners = ["tt"]
about = "dnl"
