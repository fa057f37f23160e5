* es_fatg_1: transmission-gate full adder, S = A ^ B ^ CI, CO = maj(A, B, CI)
.SUBCKT es_fatg_1 A B CI VGND VNB VPB VPWR CO S
*.PININFO A:I B:I CI:I VGND:I VNB:I VPB:I VPWR:I CO:O S:O
* inverters on A and B
XMPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* P = A ^ B: A passes while B = 0, AN while B = 1
XMPXA P B A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNXA P BN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPXN P BN AN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNXN P B AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverters on P and CI
XMPP PN P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNP PN P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC CIN CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNC CIN CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* SN = P ? CI : CIN
XMPSC SN PN CI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNSC SN P CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSN SN P CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNSN SN PN CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* S = !SN
XMPS S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNS S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* CON = P ? CIN : BN, since A = B while P = 0
XMPKC CON PN CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKC CON P CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKB CON P BN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB CON PN BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CO = !CON
XMPO CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNO CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
