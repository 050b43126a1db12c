* Ports only: the decks of this cell are answered by a logic-level fake and never simulated
.subckt nokit__flop_qn CLK D SCD SCE VGND VNB VPB VPWR Q Q_N
.ends
