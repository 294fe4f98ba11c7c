* ============================================================================
* trim_bias.spice: trim DAC, regulated VB and bias replicas
* ============================================================================

.subckt trim_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VB VC NB_LO NB_IF VDD VSS

* ----------------------------------------------------------------------------
* reference
* ----------------------------------------------------------------------------

* 16 fingers of 1 um
XMREF  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16  nf=16 ad=2.32  as=2.61  pd=20.64  ps=23.22

* Cascoded, because PREF's current rose 5 % from 1.62 to 1.98 V, and the LO
* swing and the follower current with it.
XMNP   NPC   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16  nf=16 ad=2.32  as=2.61  pd=20.64  ps=23.22
XMNPC  PREF  NCAS  NPC   VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=16  nf=4  ad=2.32  as=2.9   pd=17.16  ps=22.9
XMPR   PREF  PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9

* ----------------------------------------------------------------------------
* fixed tail references
* ----------------------------------------------------------------------------

XMPL   NB_LO PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMNL   NB_LO NB_LO VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=32  nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74  $ long, as XMR0 of lo_buffer copies it at another drain voltage
XMPI   NB_IF PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMNI   NB_IF NB_IF VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=16  nf=2  ad=2.32  as=4.64  pd=16.58  ps=25.16    $ one sink unit

* ----------------------------------------------------------------------------
* cascode biases
* ----------------------------------------------------------------------------

* NCAS holds the DAC drains at 0.23 to 0.35 V over the corners. PCAS sits a
* fixed drop below VDD, so the PMOS cascodes keep the reference mirror at a constant drain voltage
* over supply.
XMPQ   NCAS  PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=10  nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
XMCA   NCAS  NCAS  VSS   VSS  sky130_fd_pr__nfet_01v8 l=4   w=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ long, so NCAS sits a Vgs of XMDC above DS
* NCAS is also the gate of XMNPC, which PREF's own current needs, so XMSN0 to XMSN3
* keep it off zero at power-up.
XMSN0  NCAS  VSS   SN1   VDD  sky130_fd_pr__pfet_01v8 l=8   w=0.42 nf=1 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ four in series, about 0.3 uA
XMSN1  SN1   VSS   SN2   VDD  sky130_fd_pr__pfet_01v8 l=8   w=0.42 nf=1 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMSN2  SN2   VSS   SN3   VDD  sky130_fd_pr__pfet_01v8 l=8   w=0.42 nf=1 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMSN3  SN3   VSS   VDD   VDD  sky130_fd_pr__pfet_01v8 l=8   w=0.42 nf=1 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMNQ   PCAS  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 6.25 uA
XMPP   PCAS  PCAS  VDD   VDD  sky130_fd_pr__pfet_01v8 l=4   w=16  nf=2  ad=2.32  as=4.64  pd=16.58  ps=25.16

* ----------------------------------------------------------------------------
* constant-gm reference
* ----------------------------------------------------------------------------

* The gm that XMR1 and XMR2 set follows 1/XRR, a res_high_po like R_L, over
* temperature and corner. Their offset set most of the DAC current's spread
* (4.8 % at one sigma with 8/0.15 and 32/0.15), hence the area. At six times
* the width of 128/0.3 and 512/0.3 they run near weak inversion, where the
* Vgs difference across XRR is mostly its thermal-voltage share. At tt the
* reference then rises 0.25 %/K and the DAC current 0.27 %/K from -20 to 85 C
* (0.21 and 0.24 %/K with the narrower pair).
XMR1   NR    NR    VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.3  w=768 nf=96  ad=111.36 as=112.52 pd=795.84 ps=810.05
XMR2   N2C   NR    SR2   SR2  sky130_fd_pr__nfet_01v8 l=0.3  w=3072 nf=384 ad=445.44 as=446.6 pd=3183.36 ps=3195.54  $ 4x XMR1, body on source
XRR    SR2   VSS   VSS  sky130_fd_pr__res_high_po w=8 l=11.5   $ sets the reference, about 112 uA at tt
XMR2C  NB    NCR   N2C   VSS  sky130_fd_pr__nfet_01v8 l=1    w=256 nf=32 ad=37.12 as=38.28 pd=265.28  ps=273.74  $ long, little DIBL

* The start-up current flows through XMCR into XMR1, so the reference can never
* rest at zero current, and it also sets the gate of the cascode XMR2C.
XMSU   NCR   PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.24 uA at tt
XMCR   NCR   NCR   NR    VSS  sky130_fd_pr__nfet_01v8 l=1    w=8   nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   $ weak inversion

* cascoded PMOS mirror, equal branch currents over supply
XMRPA  NAC   PR    VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=160 nf=32 ad=23.2  as=24.65 pd=169.28  ps=171.74
XMRPAC NR    PCAS  NAC   VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=32 ad=46.4  as=49.3  pd=329.28  ps=341.74
XMRPB  NBC   PR    VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=160 nf=32 ad=23.2  as=24.65 pd=169.28  ps=171.74
XMRPBC NB    PCAS  NBC   VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=32 ad=46.4  as=49.3  pd=329.28  ps=341.74

* The follower closes the PMOS diode a Vgs above its gate, which leaves room
* for the cascode XMR2C at 1.62 V. The diode node NB has a high impedance, so
* XCNB makes it the dominant pole of that local loop, well below the pole at PR.
XMRF   VDD   NB    PR    PR   sky130_fd_pr__nfet_01v8 l=0.5 w=48  nf=16 ad=6.96  as=7.54  pd=52.64  ps=56.32   $ body on source
XMRFN  PR    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=32  nf=32 ad=4.64  as=4.93  pd=41.28  ps=41.86   $ 100 uA
XCNB   NB    VSS   sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* copy into the DAC reference
XMTP   NTC   PR    VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=160 nf=32 ad=23.2  as=24.65 pd=169.28  ps=171.74
XMTPC  NT    PCAS  NTC   VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=32 ad=46.4  as=49.3  pd=329.28  ps=341.74
XMT    NT    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=322 nf=161 ad=46.69 as=46.98 pd=368.69 ps=368.98  $ 161 DAC units

* ----------------------------------------------------------------------------
* trim DAC
* ----------------------------------------------------------------------------

* base of 21 units plus a binary 1, 2, 4, 8; a unit is one 2/2 um finger
XMB    DS    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=42  nf=21 ad=6.38  as=6.38  pd=52.38 ps=52.38
XM0    D0    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XS0    DS    TRIM0 D0    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM1    D1    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=4   nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
XS1    DS    TRIM1 D1    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=4  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
XM2    D2    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=8   nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
XS2    DS    TRIM2 D2    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=8  nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
XM3    D3    NT    VSS   VSS  sky130_fd_pr__nfet_01v8 l=2   w=16  nf=8  ad=2.32  as=2.9   pd=18.32  ps=22.9
XS3    DS    TRIM3 D3    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8  ad=2.32  as=2.9   pd=18.32  ps=22.9

XMDC   X     NCAS  DS    VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=8   nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* ----------------------------------------------------------------------------
* VB regulation loop
* ----------------------------------------------------------------------------

* The replica current leaves XMQR's drain straight into the PMOS diode at PS.
* XMPS mirrors it, and XMPX returns a 24th of it to X, which settles where it
* equals the DAC current. A Vgs copy of XM6R, near gm/ID 17, moved I0 by 7.5 %
* (one sigma) with mismatch.
* The sky130 models shift the current of a device with its finger count,
* differently at each process corner, so every ratio here is made of
* repeated instances of one geometry.
XMPS0  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS1  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS2  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS3  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS4  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS5  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS6  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS7  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS8  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS9  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS10  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS11  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS12  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS13  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS14  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS15  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS16  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS17  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS18  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS19  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS20  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS21  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS22  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPS23  PSI   PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPX   Y     PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
* Each mirror device has a cascode of one geometry with its gate at PG, so the
* drains PSI and Y sit a Vsg of equal density above PG, within 10 mV at every
* corner and supply, whatever PS and X do. Without the 24 on the sense side,
* PS (a Vgs of XMLS above PG) and Y differed by up to 230 mV over the corners.
XMPSC0 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC1 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC2 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC3 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC4 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC5 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC6 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC7 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC8 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC9 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC10 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC11 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC12 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC13 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC14 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC15 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC16 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC17 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC18 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC19 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC20 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC21 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC22 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPSC23 PS    PG    PSI   PSI  sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9
XMPY   X     PG    Y     Y    sky130_fd_pr__pfet_01v8 l=0.5 w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9

* The follower lifts PS a Vgs above the mirror gate, which keeps XMQR in
* saturation with its drain at PS.
XMLS   VDD   PSG   PG    PG   sky130_fd_pr__nfet_01v8 l=0.5 w=12  nf=4  ad=1.74  as=2.61  pd=13.16  ps=20.32   $ body on source, so PS - PG does not follow VDD
XMNB   PG    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 l=1   w=32  nf=32 ad=4.64  as=4.93  pd=41.28  ps=41.86   $ 100 uA

* XCPS makes PS the dominant node of the follower loop through PS and PG,
* and XRPS adds a zero. Above the zero the loop gain is gm of XMPS times
* XRPS, about 2 at tt, and the follower's pole at PG sets the crossing at 19
* to 47 MHz, with 55 to 80 degrees of phase margin and 10.7 to 15 dB of gain
* margin at the corners and crossings. XCPS keeps the zero (14 MHz at tt)
* under that crossing.
XCPS   PS    PSZ   sky130_fd_pr__cap_mim_m3_1 w=90 l=90      $ about 16 pF
XRPS   PSZ   VSS   sky130_fd_pr__res_generic_po w=1 l=13.8   $ about 0.7 kohm, no DC current

* The pass device may run in triode at 1.62 V and -20 C; it stays near weak
* inversion there, so its gm holds up. It feeds the quarter stack at VB at
* the density that 400 um gave the eighth stack, and keeps 46 mV above Vdsat
* at code 15 at ss, 1.62 V, -20 C with low resistors.
* XCX sets the dominant pole at X and is tied to VDD, so that X follows
* supply steps. The loop crosses unity at 7 to 16 MHz with 53 to 66 degrees
* of phase margin and 13 to 17.5 dB of gain margin at the corners and
* crossings. The LO start kicks VB through M5, and I0 is back within 0.1 %
* after 9 ns at tt and 24 ns at ff_cold.
* XRG is where the vb_loop testbench opens the loop for its two injections.
XRG    X     XG    sky130_fd_pr__res_generic_po w=1 l=2
XMPB   VB    XG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=800 nf=80 ad=116   as=118.9 pd=823.2  ps=843.78
XCX    X     VDD   sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ about 1.9 pF

* ----------------------------------------------------------------------------
* VB replica
* ----------------------------------------------------------------------------

* 1/2 of XM5, XM6, with two R1 copies in series per resistor. At 1/8 the
* replica's own offset moved I0 by about 3 % (one sigma).
* XMQR stands for the on quad device, gate at VDD. It runs in saturation with
* its drain at PS, not at VB, so TR sits a quad Vgs under VDD at both supply
* ends and XM5R sees the same rise of Vds as M5 whatever VB does. Five times
* a 1/2 copy of the quad puts TR about 55 mV under the mean of TAILA at ss,
* -20 C, 1.62 V. At three times XM5R neared triode there, and I0 fell 1.5 %
* from 1.62 to 1.98 V with low resistors.
XMQR   PS    VDD   TR    TR   sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2  as=23.78 pd=171.6  ps=176.82
XM5R   TR    VB    S5R   S5R  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.125 pd=126.96 ps=132.25
XR1R0 S5R R1R1 sky130_fd_pr__res_generic_po w=12 l=7.2
XR1R1 R1R1 RFR sky130_fd_pr__res_generic_po w=12 l=7.2
XR2R0 RFR R2R1 sky130_fd_pr__res_generic_po w=12 l=7.2
XR2R1 R2R1 G6R sky130_fd_pr__res_generic_po w=12 l=7.2
XM6R   G6R   G6R   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.125 pd=126.96 ps=132.25

* Load of the pass device, not sensed: a 1/4 stack from VB with no quad copy
* and the eight R1 copies in one resistor. It keeps the pole at VB, which
* lost its DC path when XMQR left it. A quarter rather than an eighth halves
* the time in which VB sheds the kick of the LO start (2.6 against 5.9 ns at
* tt) and moves its pole out of the loop's crossing, for 0.16 mA more supply
* current at code 15.
XM5B   VB    VB    S5B   S5B  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7   as=10.15 pd=63.48  ps=74.06
XRB    S5B   G6B   sky130_fd_pr__res_generic_po w=8 l=38.4
XM6B   G6B   G6B   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7   as=10.15 pd=63.48  ps=74.06

* ----------------------------------------------------------------------------
* VC replica
* ----------------------------------------------------------------------------

* One twelfth of the VB replica current. XMQC hangs from VC, not from PS as
* XMQR does, and VC stays near 1.22 V. T8R therefore follows VDD only while
* XMQC is in saturation and falls behind TAILB as the supply rises. At 1.98 V
* XMQC is in triode and XM8R, with its drain 26 mV under VC, runs nearly as a
* diode. Operating point at tt, code 5, with TAILB and M8 averaged over a mix
* transient:
*   VDD      VC       T8R      TAILB    XMQC Vds/Vdsat   XM8R Vds   M8 Vds
*   1.62 V   1.229 V  0.907 V  0.958 V  321/63 mV        293 mV     357 mV
*   1.8 V    1.219 V  1.071 V  1.139 V  147/69 mV        456 mV     537 mV
*   1.98 V   1.213 V  1.187 V  1.320 V   26/96 mV        571 mV     714 mV
* XMPK keeps VC alive at power-up, while XMPS is still off. It stays on and
* adds 3.4 % to the current of XM8R.
XMPC0  VC    PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPC1  VC    PG    VDD   VDD  sky130_fd_pr__pfet_01v8 l=2   w=20  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
XMPK   VC    PREF  VDD   VDD  sky130_fd_pr__pfet_01v8 l=1   w=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ start-up, 1.24 uA at tt
XMQC   VC    VDD   T8R   T8R  sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3  ad=1.74  as=2.32  pd=12.87  ps=21.74   $ quad copy, gate at VDD
XM8R   T8R   VC    D7R   D7R  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=15 nf=3  ad=2.175 as=2.9   pd=15.87  ps=23.74   $ two thirds of M8's density, against M8's own DIBL
XM6C   D7R   D7R   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16  $ M6 density

* ----------------------------------------------------------------------------
* loop break
* ----------------------------------------------------------------------------

* XRLS is where the follower_loop testbench opens the loop through PS and PG,
* at the gate of XMLS. It is the last device of the cell, so that every other
* device keeps its mismatch draw in the fixed-seed samples.
XRLS   PS    PSG   sky130_fd_pr__res_generic_po w=1 l=2

.ends trim_bias
