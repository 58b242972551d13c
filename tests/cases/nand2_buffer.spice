* Two-input NAND into an inverter, whose control node is then driven from both inputs
.subckt nand2_buffer A B VGND VNB VPB VPWR Y
X0 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 nand A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Y nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_buffer
