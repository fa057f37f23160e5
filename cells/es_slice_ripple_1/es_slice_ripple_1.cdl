* es_slice_ripple_1: one ripple bit with a dual-rail carry, S = A ^ B ^ CI, CO = maj(A, B, CI), CON = !CO, legal only with CIN = !CI
.SUBCKT es_slice_ripple_1 A B CI CIN VGND VNB VPB VPWR CO CON S
*.PININFO A:I B:I CI:I CIN:I VGND:I VNB:I VPB:I VPWR:I CO:O CON:O S:O
* inverter on B
XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* modified GDI XOR gated by A: P = A ^ B
XMPG P A B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNG P A BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring pair passes A while B is low
XMPR P B A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNR P BN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverter on P
XMPP PN P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNP PN P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry mux of CO: MCO = P ? CIN : BN
XMNKC MCO P CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKC MCO PN CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKD MCO PN BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKD MCO P BN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry mux of CON: MCON = P ? CI : A
XMNLC MCON P CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLC MCON PN CI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNLD MCON PN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLD MCON P A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry inverters
XMPO CO MCO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNO CO MCO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPON CON MCON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNON CON MCON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum mux: SN = P ? CI : CIN
XMNSC SN P CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSC SN PN CI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNSN SN PN CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSN SN P CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum inverter
XMPS S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNS S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
