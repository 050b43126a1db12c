* Ports only: the decks of this cell are answered by a logic-level fake and never simulated
.subckt nokit__latch_qn D GATE SCD SCE VGND VNB VPB VPWR Q Q_N
.ends
