* Output inverter behind two cross-coupled inverters that no input reaches
.subckt ring_stage A VGND VNB VPB VPWR Y
X0 Y loop_one VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y loop_one VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 loop_one loop_two VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 loop_one loop_two VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 loop_two loop_one VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 loop_two loop_one VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ring_stage
