# Made-up scan latch with both outputs, so that one data pin has a positive_unate and a negative_unate arc.
name = "nokit__latch_qn"
kind = "latch"

[pins.D]
direction = "input"
role = "data"

[pins.SCD]
direction = "input"
role = "data"

[pins.SCE]
direction = "input"
role = "control"

[pins.GATE]
direction = "input"
role = "clock"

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
group = "latch"
variables = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "(D&!SCE)|(SCD&SCE)"

[[delay]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"
side = "GATE&!SCE"

[[delay]]
pin = "Q_N"
related_pin = "D"
timing_type = "combinational"
timing_sense = "negative_unate"
side = "GATE&!SCE"
