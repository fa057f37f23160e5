* es_fah10r_1: 10-transistor hybrid full adder with restoring inverters, S = A ^ B ^ CI, CO = maj(A, B, CI)
.SUBCKT es_fah10r_1 A B CI VGND VNB VPB VPWR CO S
*.PININFO A:I B:I CI:I VGND:I VNB:I VPB:I VPWR:I CO:O S:O
* inverter on B
XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* GDI XOR gated by A: X = A ^ B
XMPG X A B VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15
XMNG X A BN VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* inverter on the XOR node: XN = !(A ^ B)
XMPX XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNX XN X VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* sum pass pair gated by CI: SM = CI ? XN : X
XMPS SM CI X VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15
XMNS SM CI XN VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* carry pass pair gated by the restored XNOR: CM = XN ? A : CI
XMPC CM XN CI VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15
XMNC CM XN A VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* restoring inverters, first stage
XMPSR SN SM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNSR SN SM VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPCR CN CM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNCR CN CM VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverters
XMPSO S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNSO S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCO CO CN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNCO CO CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
