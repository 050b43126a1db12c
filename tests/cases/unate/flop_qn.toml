# Made-up scan flip-flop with both outputs, so that the clock moves each output from its own stored value.
name = "nokit__flop_qn"
kind = "flip-flop"

[pins.CLK]
direction = "input"
role = "clock"

[pins.D]
direction = "input"
role = "data"

[pins.SCD]
direction = "input"
role = "data"

[pins.SCE]
direction = "input"
role = "control"

[pins.Q]
direction = "output"
function = "IQ"

[pins.Q_N]
direction = "output"
function = "IQ_N"

[power]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[storage]
group = "ff"
variables = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&!SCE)|(SCD&SCE)"

[[delay]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[delay]]
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
