* Test netlists for the pre-layout estimate, written for the tests.

* A two-input NAND: the n stack has a series node, the p pair shares Y.
.subckt bh_test_nand2 A B VGND VNB VPB VPWR Y
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends

* An inverter driving an inverter; the kit's way of writing sizes.
.subckt bh_test_buf A VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* The same inverter with geometry already on its devices.
.subckt bh_test_drawn A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.1664 pd=1.8 ps=1.8
.ends

* An extracted-style inverter: plain devices and a wiring capacitor.
.subckt bh_test_wired A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
C0 Y VGND 0.5f
.ends

* A resistor: not read by the estimate.
.subckt bh_test_resistor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y A 1k
.ends
