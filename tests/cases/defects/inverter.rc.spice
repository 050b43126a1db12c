* A made-up RC view: an inverter whose input net splits into two gate fragments, and whose output
* net holds a resistor loop.
.subckt inverter A VGND VNB VPB VPWR Y
X0 Y.t0 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y.t1 A.t2 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 20
R1 A.n0 A.t1 30
R2 A.n0 A.t2 40
R3 Y.t0 Y.n0 10
R4 Y.n0 Y 15
R5 Y.t0 Y 25
R6 Y.t1 Y 35
C0 A.t1 Y.t0 0.05f
C1 A.t2 Y.t1 0.02f
C2 A.t1 Y.n0 0.01f
.ends
