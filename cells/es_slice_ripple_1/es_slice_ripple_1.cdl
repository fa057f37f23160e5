* es_slice_ripple_1: one ripple bit with a dual-rail carry, S = A ^ B ^ CI, CO = maj(A, B, CI), CON = !CO, legal only with CIN = !CI
* bodies on the rails: the slice carries its own well and substrate taps, so VPB is VPWR and VNB is VGND
.SUBCKT es_slice_ripple_1 A B CI CIN VGND VPWR CO CON S
*.PININFO A:I B:I CI:I CIN:I VGND:I VPWR:I CO:O CON:O S:O
* inverter on B
XMPI BN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI BN B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* modified GDI XOR gated by A: P = A ^ B
XMPG P A B VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNG P A BN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring pair passes A while B is low
XMPR P B A VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNR P BN A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverter on P
XMPP PN P VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNP PN P VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry mux of CO: MCO = P ? CIN : BN
XMNKC MCO P CIN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKC MCO PN CIN VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKD MCO PN BN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKD MCO P BN VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry mux of CON: MCON = P ? CI : A
XMNLC MCON P CI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLC MCON PN CI VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNLD MCON PN A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPLD MCON P A VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry inverters
XMPO CO MCO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNO CO MCO VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPON CON MCON VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNON CON MCON VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum mux: SN = P ? CI : CIN
XMNSC SN P CI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSC SN PN CI VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNSN SN PN CIN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSN SN P CIN VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum inverter
XMPS S SN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNS S SN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
