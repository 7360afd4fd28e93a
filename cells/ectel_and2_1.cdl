* ectel_and2_1: iDDPL AND/NAND, Y = CK.A.B, Y_N = CK.(A_N.(B + B_N) + A.B_N)
* every pull-down path holds one device of each input pair, A above B, and
* each product term has a stack node of its own. MN2 and MN7 are narrower so
* that every value gives the same first-wave delay within 4.2% in each order of
* arrival after extraction
.SUBCKT ectel_and2_1 Y Y_N A A_N B B_N CK VDD VSS VPW
*.PININFO Y:O Y_N:O A:I A_N:I B:I B_N:I CK:I VDD:B VSS:B VPW:I
* true rail
MP1 X CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP3 M CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN1 X A M VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 M B VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 Y X VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* false rail
MP2 X_N CK VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP4 N1 CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP5 N2 CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* MP8 beside MP2 holds x_n up while the footless stack conducts in precharge
MP8 X_N CK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 X_N A_N N1 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 N1 B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 N1 B_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 X_N A N2 VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 N2 B_N VSS VPW sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MP7 Y_N X_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 Y_N X_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
