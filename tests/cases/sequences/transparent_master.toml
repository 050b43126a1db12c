# sdfxtp_1 with its master stuck transparent, so it acts as a latch open while CLK is high
name = "sky130_fd_sc_hd__sdfxtp_transparent"
kind = "latch"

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

[power]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[storage]
group = "latch"
variables = ["IQ", "IQ_N"]
enable = "CLK"
data_in = "(D&!SCE)|(SCD&SCE)"

[[delay]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
