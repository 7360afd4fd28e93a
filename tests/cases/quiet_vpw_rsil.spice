* port names and bulks kept, VPW joined to VSS by a kit resistor
.subckt ectel_buf_1 Y Y_N A A_N CK VDD VSS VPW
X0 Y x VSS VPW sg13_lv_nmos w=0.74u l=0.13u
X1 x A VSS VPW sg13_lv_nmos w=0.74u l=0.13u
X2 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 x CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Cw0 VPW VSS 4.15e-16
X4 VPW VSS VSS rsil w=0.5e-6 l=0.5e-6 m=1
.ends ectel_buf_1
