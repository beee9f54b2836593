* three columns, capacitance only
.subckt neighbours
C0 M_RBL L_RBL 0.04f
C1 R_RBL M_RBL 0.03f
C2 M_RBL R_RBL 20a
C3 M_RBL L_VSS 5.5f
C4 a_100_40# M_RBL 0.2f
C5 M_RBL a_2000_40# 0.1f
C6 L_RBL R_RBL 1f
.ends
