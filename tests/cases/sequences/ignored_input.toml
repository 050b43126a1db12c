name = "sky130_fd_sc_hd__dlxtp_ignored"
kind = "latch"

[pins.D]
direction = "input"
role = "data"

[pins.E]
direction = "input"
role = "data"

[pins.GATE]
direction = "input"
role = "clock"

[pins.Q]
direction = "output"
function = "IQ"

[power]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[storage]
group = "latch"
variables = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[[delay]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"
