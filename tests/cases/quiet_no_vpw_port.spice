* VPW gone from the ports, as Magic writes a pocket shorted to VSS
.subckt ectel_buf_1 Y Y_N A A_N CK VDD VSS
X0 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 x CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Cw0 VSS VSS 4.15e-16
.ends ectel_buf_1
