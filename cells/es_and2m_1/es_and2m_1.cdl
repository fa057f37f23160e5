* es_and2m_1: modified GDI AND, X = A & B
.SUBCKT es_and2m_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* inverter on A
XMPI AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GDI cell gated by A, N = B, P = VGND
XMPG X A VGND VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNG X A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring pair: full high through the pfet, full low through the nfet
XMPR X AN B VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNR X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
