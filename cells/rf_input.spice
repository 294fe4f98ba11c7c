* ============================================================================
* rf_input.spice: micromixer single-to-differential input stage
* ============================================================================
.subckt rf_input RF VB VC TAILA TAILB VDD VSS

* ----------------------------------------------------------------------------
* common-gate branch
* ----------------------------------------------------------------------------
* M5 sits near gm/ID 17 at 0.8 mA, so 1/gm5 is about 70 ohm and R_b about 100 ohm
* M5 to M8 are low-threshold devices. With nfet_01v8, VB = Vgs6 + I0 (R1 + R2)
* + Vgs5 needed more than VDD at 1.62 V on slow transistors.
XM5  TAILA VB S5 S5 sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* own p-well in deep n-well, body on the source
* r of 29 ohm sets linearity and the R_b floor. R1 and R2 are 12 um wide: at
* 4 um their mismatch (3.9 %) set a third of the gain's spread.
XR1  S5 RF sky130_fd_pr__res_generic_po w=12 l=7.2

* ----------------------------------------------------------------------------
* common-source branch
* ----------------------------------------------------------------------------
XR2  RF G6 sky130_fd_pr__res_generic_po w=12 l=7.2
* diode equal to M5 so both branches present the same R_b
XM6  G6 G6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* 1:1 copy of M6
XM7  D7 G6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* cascode holds D7 at the level of G6 so that I7 equals I6
* Same size as M5, so TAILA and TAILB carry equal drain capacitance. With
* M8 at half the width the tails ring unequally at twice the LO and the IF
* carries the LO fundamental (35.5 dB isolation at tt, 45.2 dB at this size).
XM8  TAILB VC D7 D7 sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
* M8 body on its source keeps VC below the PMOS headroom limit at 1.62 V

* ----------------------------------------------------------------------------
* gate bypass
* ----------------------------------------------------------------------------
* 6 pF on VB and 3.2 pF on VC hold the gate nodes quiet at RF
XCB  VB VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCC  VC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends rf_input
