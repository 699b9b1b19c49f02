* next stages' bias diodes on iout1 to iout3 and 1 pF on the vref pin
xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 iout3 iout3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

