* Two-input NAND stage whose output is driven from both inputs
.subckt nand2_stage A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A middle VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 middle B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_stage
