.subckt neighbours
C0 M_RBL L_RBL 0.04q
.ends
