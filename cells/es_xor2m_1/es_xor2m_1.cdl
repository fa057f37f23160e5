* es_xor2m_1: modified GDI XOR, X = A ^ B
.SUBCKT es_xor2m_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* inverter on B
XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GDI cell gated by A
XMPG X A B VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNG X A BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring pair passes A while B is low
XMPR X B A VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMNR X BN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
