# A small copy of the specification's rows for the datasheet generator's tests

kind = "models"
kit = "asap7"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "prbs_corners"
figure = "lane.bit_errors"
max = 0
unit = "bits"
about = "PRBS7 bits at the laser junction that differ from those sent"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_ma"
min = 2.0
unit = "mA"
corners = ["slow"]
about = "laser junction current eye height"

[[spec]]
name = "stress_lane"
figure = "lane.stress_max_v"
max = 0.77
unit = "V"
about = "largest |Vds|, |Vgd| or |Vgs| of any FinFET over the whole lane"
out_of_reach = ["one.txt", "two.txt", "three.txt"]

[[spec]]
name = "eye_height_wire2x"
figure = "lane_wire2x.eye_height_ma"
min = 2.0
unit = "mA"
stretch = true
corners = ["slow"]
about = "junction eye height with every estimated wire load doubled"

[[spec]]
name = "stress_output"
figure = "outstage.stress_max_v"
max = 0.77
unit = "V"
corners = ["fast"]
at = {vanode = [2.755, 3.045], temp = [0, 85]}
about = "largest pair in the output stage"

[[spec]]
name = "tj_estimate"
figure = "duty.tj_1e12_ui"
max = 0.35
unit = "UI"
stretch = true
about = "model estimate of total jitter at 1e-12"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["typical"]
about = "worst setup slack of the routed logic at the slow corner"

[[spec]]
name = "train_cycles"
figure = "model.duty_train_cycles"
max = 2000
unit = "word clocks"
about = "duty training of both clock pairs on the real-number model"
