# dlclkp_1 whose output passes the latch alone, so GCLK is wrongly high while CLK is low and the latch holds 1
name = "sky130_fd_sc_hd__dlclkp_ungated"
kind = "clock-gate"

[pins.CLK]
direction = "input"
role = "clock"
clock_gate = "clock"

[pins.GATE]
direction = "input"
role = "data"
clock_gate = "enable"

[pins.GCLK]
direction = "output"
function = "IQ"
clock_gate = "out"

[power]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[storage]
group = "clock_gate"
variables = ["IQ", "IQ_N"]
clock_gating_integrated_cell = "latch_posedge"
enable = "!CLK"
data_in = "GATE"

[[delay]]
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"
