* tiny extraction: one pair of units split into nodes, a wire resistor, and a net with a device and no parasitic
.subckt tiny T_A_P T_A_N B_A_P B_A_N QUIET
X0 T_A_P__n1 B_A_P cap_cmim l=12.86u w=12.86u
X1 T_A_N B_A_N__n2 cap_cmim l=12.86u w=12.86u
X2 QUIET B_A_N cap_cmim l=12.86u w=12.86u
Rw0 T_A_P T_A_P__n1 0.5
C0 T_A_P__n1 T_A_N 2f
C1 T_A_P B_A_P 3e-15
C2 T_A_N untied_substrate 1.5e-15
C3 B_A_N__n2 0 4f
C4 B_A_P__n3 B_A_P
+ 9e-15
Rsubstrate untied_substrate 0 1m
.ends tiny
