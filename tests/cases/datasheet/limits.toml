kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "height"
figure = "eye.height_mv"
min = 60
unit = "mV"
about = "eye height"
corners = ["ss"]

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 15
unit = "mV"
about = "offset after trim"
samples = 2

[[spec]]
name = "delay"
figure = "eye.delay_ps"
min = 465
max = 535
unit = "ps"
about = "inter-tap delay"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "setup slack"
corners = ["tt"]
