* ============================================================================
* switching_quad.spice: double-balanced NMOS quad with poly loads
* ============================================================================
.subckt switching_quad TAILA TAILB LOP_I LON_I IFP_I IFN_I VDD VSS

* ----------------------------------------------------------------------------
* quad
* ----------------------------------------------------------------------------
* Each pair sits in its own p-well tied to its tail. Without body effect Vgs_q
* falls by about 0.15 V, and that lifts the tails and gives M5 its headroom at
* 1.62 V, while the quad keeps about 0.1 V above Vdsat at the picked code.
XM1  IFP_I LOP_I TAILA TAILA sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM2  IFN_I LON_I TAILA TAILA sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM3  IFP_I LON_I TAILB TAILB sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM4  IFN_I LOP_I TAILB TAILB sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* R_L of 330 ohm sets the gain against R_b. Each load is two units in
* parallel, drawn A B B A between two dummies. The pair reads 331.6 ohm at tt,
* 0.9 % below one unit of w=4, as the kit widens each head by 0.16 um.
XRL1_1 VDD IFP_I VSS sky130_fd_pr__res_high_po w=2 l=2.85
XRL1_2 VDD IFP_I VSS sky130_fd_pr__res_high_po w=2 l=2.85
XRL2_1 VDD IFN_I VSS sky130_fd_pr__res_high_po w=2 l=2.85
XRL2_2 VDD IFN_I VSS sky130_fd_pr__res_high_po w=2 l=2.85
.ends switching_quad
