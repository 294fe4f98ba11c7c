* mixer_core in the form of a flat extraction, two fingers a device
.subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS
X0 xin_s5 VB taila xin_s5 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 taila VB xin_s5 xin_s5 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 xin_g6 xin_g6 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 VSS xin_g6 xin_g6 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 VSS xin_g6 xin_d7 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X5 VSS xin_g6 xin_d7 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X6 xin_d7 VC tailb xin_d7 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X7 tailb VC xin_d7 xin_d7 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X8 IFP_I LOP_I taila taila sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X9 taila LOP_I IFP_I taila sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X10 IFN_I LON_I taila taila sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X11 IFP_I LON_I tailb tailb sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X12 tailb LOP_I IFN_I tailb sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X13 IFN_I LOP_I tailb tailb sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X15 VDD IFP_I VSS sky130_fd_pr__res_high_po w=4 l=2.85
X16 RF xin_s5 sky130_fd_pr__res_generic_po w=4 l=2.4
C0 taila VDD 2.77e-14
C1 xin_s5 VDD
+ 3.78e-14
.ends mixer_core
