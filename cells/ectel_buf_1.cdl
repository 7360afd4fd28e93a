* ectel_buf_1: iDDPL buffer, Y = CK.A, Y_N = CK.A_N
* every NMOS lies in the isolated pocket with its bulk on VPW. MP1 and MP2 are wider than
* MP3 and MP4 so that x and x_n hold the outputs low while CK is low and the input is still
* high, down to the fs corner
.SUBCKT ectel_buf_1 Y Y_N A A_N CK VDD VSS VPW
*.PININFO Y:O Y_N:O A:I A_N:I CK:I VDD:B VSS:B VPW:I
* true rail
MP1 X CK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 M CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN1 X A M VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 M A VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 Y X VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* false rail
MP2 X_N CK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 M_N CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN3 X_N A_N M_N VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 M_N A_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y_N X_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 Y_N X_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
