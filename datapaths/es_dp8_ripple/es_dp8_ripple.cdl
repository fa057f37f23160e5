* es_dp8_ripple: eight es_slice_ripple_1 joined by abutment, bit 0 first, after es_slice_head_1, which makes bit 0's CIN
.SUBCKT es_dp8_ripple A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CI S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] CO VGND VPWR
*.PININFO A[0]:I A[1]:I A[2]:I A[3]:I A[4]:I A[5]:I A[6]:I A[7]:I B[0]:I B[1]:I B[2]:I B[3]:I B[4]:I B[5]:I B[6]:I B[7]:I CI:I S[0]:O S[1]:O S[2]:O S[3]:O S[4]:O S[5]:O S[6]:O S[7]:O CO:O VGND:I VPWR:I
XHEAD CI CIN0 VGND VPWR es_slice_head_1
XBIT0 A[0] B[0] CI CIN0 VGND VPWR C1 CIN1 S[0] es_slice_ripple_1
XBIT1 A[1] B[1] C1 CIN1 VGND VPWR C2 CIN2 S[1] es_slice_ripple_1
XBIT2 A[2] B[2] C2 CIN2 VGND VPWR C3 CIN3 S[2] es_slice_ripple_1
XBIT3 A[3] B[3] C3 CIN3 VGND VPWR C4 CIN4 S[3] es_slice_ripple_1
XBIT4 A[4] B[4] C4 CIN4 VGND VPWR C5 CIN5 S[4] es_slice_ripple_1
XBIT5 A[5] B[5] C5 CIN5 VGND VPWR C6 CIN6 S[5] es_slice_ripple_1
XBIT6 A[6] B[6] C6 CIN6 VGND VPWR C7 CIN7 S[6] es_slice_ripple_1
XBIT7 A[7] B[7] C7 CIN7 VGND VPWR CO CIN8 S[7] es_slice_ripple_1
.ENDS
