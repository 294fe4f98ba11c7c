* ============================================================================
* trim_bias.spice: trim DAC and bias replicas for the mixer
* ============================================================================

.subckt trim_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VB VC NB_LO NB_IF VDD VSS

* ----------------------------------------------------------------------------
* reference
* ----------------------------------------------------------------------------

* 16 fingers of 1 um, the DAC unit pitch
XMREF  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22
XMNP   PREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22
XMPR   PREF  PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* ----------------------------------------------------------------------------
* fixed tail references
* ----------------------------------------------------------------------------

XMPL   NB_LO PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMNL   NB_LO NB_LO VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPI   NB_IF PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMNI   NB_IF NB_IF VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* trim DAC
* ----------------------------------------------------------------------------

* one 1 um finger (3.1 uA) per LSB, about 56 uA of I0
XM0    D0    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0    SUM   TRIM0 D0    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1    D1    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=2 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
XS1    SUM   TRIM1 D1    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XM2    D2    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=4 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
XS2    SUM   TRIM2 D2    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XM3    D3    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=8 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9
XS3    SUM   TRIM3 D3    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9

* ----------------------------------------------------------------------------
* temperature branch
* ----------------------------------------------------------------------------

* The rising current is a Widlar: the Vgs difference of XMA (moderate
* inversion, 100 uA) and XMW (weak inversion) across XRW, so Vth cancels and
* the current rises with UT/R. XMPS takes a fixed IREF copy off it, which
* steepens the slope to about +0.24 %/K of I0 at code 5. XRW sets the slope
* and I0 together; XMPS sets the slope.
XMPA   NA    PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=160 nf=16 ad=23.2 as=24.65 pd=4.64 ps=29.28
XMA    NA    NA    VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* own p-well with the body on the source, so body effect leaves the Vgs difference alone
XMW    SUM   NA    SW    SW   sky130_fd_pr__nfet_01v8 l=1   w=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XRW    SW    VSS   VSS  sky130_fd_pr__res_high_po w=1 l=3.0
* 10 x 6.25 uA subtracted
XMPS   SUM   PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=100 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48

* ----------------------------------------------------------------------------
* output mirror
* ----------------------------------------------------------------------------

XMP0   SUM   SUM   VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=160 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22
* 36:16 mirror into the 1/8 replica, so I0 is about 18 I_SUM; wide for
* headroom at 1.62 V
XMPB   VB    SUM   VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=360 nf=36 ad=52.2 as=55.1 pd=10.44 ps=31.02
XMPC   VC    SUM   VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=360 nf=36 ad=52.2 as=55.1 pd=10.44 ps=31.02

* ----------------------------------------------------------------------------
* VB replica
* ----------------------------------------------------------------------------

* 1/8 of XM5, XM6, with eight R1 copies in series per resistor
* XMQR copies the on quad device, gate at VDD, so the drain of XM5R follows VDD
* as the tail does and DIBL in M5 no longer moves I0 against the replica
XMQR   VB    VDD   TR    TR   sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=0.58 ps=8.87
XM5R   TR    VB    S5R   S5R  sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32
XR1R0 S5R R1R1 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R1 R1R1 R1R2 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R2 R1R2 R1R3 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R3 R1R3 R1R4 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R4 R1R4 R1R5 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R5 R1R5 R1R6 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R6 R1R6 R1R7 sky130_fd_pr__res_generic_po w=4 l=2.4
XR1R7 R1R7 RFR sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R0 RFR R2R1 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R1 R2R1 R2R2 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R2 R2R2 R2R3 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R3 R2R3 R2R4 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R4 R2R4 R2R5 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R5 R2R5 R2R6 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R6 R2R6 R2R7 sky130_fd_pr__res_generic_po w=4 l=2.4
XR2R7 R2R7 G6R sky130_fd_pr__res_generic_po w=4 l=2.4
XM6R   G6R   G6R   VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32

* ----------------------------------------------------------------------------
* VC replica
* ----------------------------------------------------------------------------

* w 24 rather than 30 (1/8 of M8) lifts VC a little, so that I7 matches I5
* (-0.7 % at code 5, tt)
XM8R   VC    VC    D7R   D7R  sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=6.96 ps=9.28
XM6C   D7R   D7R   VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32

.ends trim_bias
