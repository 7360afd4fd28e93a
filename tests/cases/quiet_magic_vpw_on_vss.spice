* written by tests/faults/magic_extract.tcl from the layout of tests/faults/vpw_on_vss.patch

.subckt ectel_buf_1 VDD VSS Y A Y_N A_N CK
X0 Y a_622_224# VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 a_426_1168# A_N VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 Y_N a_622_880# VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X3 a_622_880# A_N a_426_1168# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 VDD CK a_426_224# VDD sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u
X5 a_622_224# CK VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u
X6 VDD CK a_426_1168# VDD sg13_lv_pmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u
X7 Y_N a_622_880# VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X8 Y a_622_224# VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X9 a_622_880# CK VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u
X10 a_426_224# A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X11 a_622_224# A a_426_224# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
C0 VDD a_426_224# 0.08288f
C1 a_426_224# a_622_224# 0.10581f
C2 CK a_426_1168# 0.01994f
C3 A a_426_224# 0.02131f
C4 VDD a_426_1168# 0.08617f
C5 A_N a_622_880# 0.00952f
C6 VDD CK 0.76796f
C7 CK a_622_224# 0.00986f
C8 a_622_880# Y_N 0.08523f
C9 VDD a_622_224# 0.21238f
C10 Y VDD 0.16411f
C11 Y a_622_224# 0.08523f
C12 A CK 0.06126f
C13 A_N a_426_1168# 0.02131f
C14 VDD A 0.01974f
C15 A_N CK 0.06119f
C16 A a_622_224# 0.00952f
C17 A_N VDD 0.01974f
C18 VDD Y_N 0.16411f
C19 A_N A 0.02362f
C20 a_426_1168# a_622_880# 0.10581f
C21 CK a_622_880# 0.00981f
C22 CK a_426_224# 0.03744f
C23 VDD a_622_880# 0.21241f
C24 a_622_880# a_622_224# 0.00306f
C25 Y VSS 0.14482f
C26 A VSS 0.34995f
C27 A_N VSS 0.34995f
C28 Y_N VSS 0.14482f
C29 CK VSS 0.34739f
C30 VDD VSS 0.85177f
C31 a_426_224# VSS 0.10129f
C32 a_622_224# VSS 0.18707f
C33 a_426_1168# VSS 0.10879f
C34 a_622_880# VSS 0.18709f
.ends

