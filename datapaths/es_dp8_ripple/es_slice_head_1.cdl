* es_slice_head_1: the complement carry CIN = !CI for bit 0 of a dual-rail slice chain, double height on the es_slice site
* bodies on the rails: the cell carries its own well and substrate taps
.SUBCKT es_slice_head_1 CI CIN VGND VPWR
*.PININFO CI:I CIN:O VGND:I VPWR:I
XMP CIN CI VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN CIN CI VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
