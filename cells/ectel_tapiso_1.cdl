* ectel_tapiso_1: isolated-pocket tap with MOS capacitors in inversion on VPW
.SUBCKT ectel_tapiso_1 VDD VSS VPW
*.PININFO VDD:B VSS:B VPW:I
MC1 VPW VDD VPW VPW sg13_lv_nmos m=1 w=960.00n l=900.00n ng=1
MC2 VPW VDD VPW VPW sg13_lv_nmos m=1 w=960.00n l=900.00n ng=1
MC3 VPW VDD VPW VPW sg13_lv_nmos m=1 w=960.00n l=900.00n ng=1
MC4 VPW VDD VPW VPW sg13_lv_nmos m=1 w=960.00n l=900.00n ng=1
.ENDS
