* ============================================================================
* lo_buffer.spice: LO buffer driving the switching quad gates
* ============================================================================

.subckt lo_buffer LO_P LO_N LOP_I LON_I NB_LO VDD VSS

* ----------------------------------------------------------------------------
* input bias
* ----------------------------------------------------------------------------

* Both pins are biased from VCMR, the common-mode replica at 2/3 of VDD
* (1.20 V at 1.8 V). No DC current flows in XRIP and XRIN, so their mismatch
* gives no offset between the pins, where two dividers gave up to 11 mV. The
* common mode sits above 1.0 V to keep the tail out of triode at ss and
* 1.62 V. A bench couples in through at most 330 fF.
XRIP  VCMR LO_P VSS sky130_fd_pr__res_high_po w=0.69 l=9.5     $ 5.0 kohm
XRIN  VCMR LO_N VSS sky130_fd_pr__res_high_po w=0.69 l=9.5     $ 5.0 kohm

* ----------------------------------------------------------------------------
* switching pair
* ----------------------------------------------------------------------------

XM1   OUTN LO_P TAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54   $ wide for 3.3 mA with tail headroom at 1.62 V
XM2   OUTP LO_N TAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54   $ wide for 3.3 mA with tail headroom at 1.62 V

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------

* Each load is eight units of the reference resistor (w 1.41, l 3, 970 ohm)
* in parallel, so the swing follows a ratio of identical units at every
* resistor corner and temperature. Half the load of four units at 1.65 times
* the tail keeps the gate swing (418 mV at tt) and makes the edge faster:
* 13.7 V/ns at the crossing against 10.8 V/ns at tt, and 14.0 against
* 9.9 V/ns at ss, high R, 85 C. The pair then limits harder, as the gate swing rises 3.3 %
* for 24 % more LO at the pins, against 6.4 % with four units.
XRLP1 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3   $ 121 ohm with the seven below
XRLP2 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP3 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP4 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP5 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP6 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP7 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLP8 VDD  OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN1 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3   $ 121 ohm with the seven below
XRLN2 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN3 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN4 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN5 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN6 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN7 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRLN8 VDD  OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3

* ----------------------------------------------------------------------------
* tail and its replica
* ----------------------------------------------------------------------------

* XMTD copies the tail through XMPR, a scaled pair device at the input common
* mode, so XMTD sits at the tail's own drain voltage. The tail then keeps its
* ratio when the common mode follows VDD, where a plain diode lost 5 %.
XM3   TAIL TD   VSS  VSS sky130_fd_pr__nfet_01v8 w=960 l=1 nf=120 ad=139.2 as=141.52 pd=994.8 ps=1011.32   $ 30 x XMTD, 3.3 mA
XMTD  TR   TD   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMPR  TD   VCMR TR   VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16     $ TR within 15 mV of the tail's mean
XCTD  TD   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 1.8 pF against the tail's 2 x LO ripple

* common mode replica, 2/3 of VDD
XRCT1 VDD  RC1  VSS sky130_fd_pr__res_high_po w=0.69 l=14.81
XRCT2 RC1  VCMR VSS sky130_fd_pr__res_high_po w=0.69 l=14.81
XRCB1 VCMR RC2  VSS sky130_fd_pr__res_high_po w=0.69 l=30.73
XRCB2 RC2  VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=30.73
XCCM  VCMR VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   $ 0.8 pF against the pins' common-mode ripple

* ----------------------------------------------------------------------------
* fixed current from NB_LO
* ----------------------------------------------------------------------------

* The cascode gate is VCMR and never node A. On A it closes a second,
* positive loop through XMP0 and XMPA that outgains the main one.
XMR0  RC   NB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74    $ copy of the NB_LO diode
XMRC  PR   VCMR RC   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP0  PR   PR   VDD  VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9      $ long, for a copy that holds over VDD
XMPA  A    PR   VDD  VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* ----------------------------------------------------------------------------
* swing reference
* ----------------------------------------------------------------------------

* The loop holds B at the Vgs of XMG1 (45 uA). B drives 20 units in XRA and
* the Widlar XMW over 2 units in XRW, so the reference current is a Vgs plus a
* scaled Vgs difference over the load's own resistor. The Widlar share (about
* two thirds) sets the temperature coefficient and was tuned on the mix bench for a
* flat gate swing at tt, -20 to 85 C.
XMG1  A    B    VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG2  PG   AG   SG   VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRG1  SG   RG1  VSS  sky130_fd_pr__res_high_po w=1.41 l=3                                             $ degeneration, lowers the loop's crossover
XRG2  RG1  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XCA   A    VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                   $ 2.5 pF dominant pole, 77 deg margin or more

* XRS splits A from the gate of XMG2, so a testbench can open the loop there
* with a series source across it. It carries no DC current and adds a pole
* far above the loop's crossover.
XRS   A    AG   sky130_fd_pr__res_generic_po w=1 l=1                                                   $ about 50 ohm
XMP1  PG   PG   VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP2  B    PG   VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP4  TD   PG   VDD  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74       $ drain near B, so it copies XMP2 over VDD

XMW   B    B    SW   VSS sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86  $ weak inversion at 70 uA
XRW1  SW   RW1  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRW2  RW1  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=3

XRA1  B    RA1  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA2  RA1  RA2  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA3  RA2  RA3  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA4  RA3  RA4  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA5  RA4  RA5  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA6  RA5  RA6  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA7  RA6  RA7  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA8  RA7  RA8  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA9  RA8  RA9  VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA10 RA9  RA10 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA11 RA10 RA11 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA12 RA11 RA12 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA13 RA12 RA13 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA14 RA13 RA14 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA15 RA14 RA15 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA16 RA15 RA16 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA17 RA16 RA17 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA18 RA17 RA18 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA19 RA18 RA19 VSS  sky130_fd_pr__res_high_po w=1.41 l=3
XRA20 RA19 VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=3

* ----------------------------------------------------------------------------
* coupling to the quad gates
* ----------------------------------------------------------------------------

* The quad gates are AC-coupled and held at VDD, so the on switch sees VDD plus
* half the swing. Its tail then rises by the same amount, which is the
* headroom that M5 lacks at 1.62 V with a DC-coupled LO.
XCCP  OUTP LOP_I sky130_fd_pr__cap_mim_m3_1 w=32 l=32            $ 2.1 pF, 0.92 of the swing reaches the gates
XCCN  OUTN LON_I sky130_fd_pr__cap_mim_m3_1 w=32 l=32            $ 2.1 pF, 0.92 of the swing reaches the gates
XRGP  VDD  LOP_I VSS sky130_fd_pr__res_high_po w=0.69 l=4.2      $ 2.5 kohm, 5.5 ns with the coupling capacitor
XRGN  VDD  LON_I VSS sky130_fd_pr__res_high_po w=0.69 l=4.2      $ 2.5 kohm, 5.5 ns with the coupling capacitor

.ends lo_buffer
