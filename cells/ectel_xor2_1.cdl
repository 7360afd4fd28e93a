* ectel_xor2_1: iDDPL XOR/XNOR, Y = CK.(A.B_N + A_N.B), Y_N = CK.(A.B + A_N.B_N)
* each rail has a network of its own, A above B, so the rails share no stack node.
* MN2 and MN6 are narrower because the wiring of Q and Q_N is the longer, so that
* every value gives the same first-wave delay within 1% after extraction
.SUBCKT ectel_xor2_1 Y Y_N A A_N B B_N CK VDD VSS VPW
*.PININFO Y:O Y_N:O A:I A_N:I B:I B_N:I CK:I VDD:B VSS:B VPW:I
* true rail
MP1 X CK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP3 P CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP5 Q CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* second finger of the X precharge, wide enough to hold Y low with every data rail high
MP9 X CK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN1 X A P VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 P B_N VSS VPW sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN3 X A_N Q VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Q B VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 Y X VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* false rail
MP2 X_N CK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP4 P_N CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP6 Q_N CK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* second finger of the X_N precharge, as in the true rail
MP10 X_N CK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 X_N A P_N VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 P_N B VSS VPW sg13_lv_nmos m=1 w=670.00n l=130.00n ng=1
MN7 X_N A_N Q_N VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 Q_N B_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 Y_N X_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 Y_N X_N VSS VPW sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
