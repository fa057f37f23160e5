* es_muxg2_1: GDI mux with output inverter, Y = !(S ? A1 : A0)
.SUBCKT es_muxg2_1 A0 A1 S VGND VNB VPB VPWR Y
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GDI mux: the pfet passes A0 while S is low, the nfet A1 while S is high
XMPG M S A0 VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMNG M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* output inverter
XMPO Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XMNO Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
.ENDS
