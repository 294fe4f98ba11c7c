* ============================================================================
* lo_buffer.spice: LO limiting buffer driving the switching quad
* ============================================================================

.subckt lo_buffer LO_P LO_N LOP_I LON_I NB_LO VDD VSS

* ----------------------------------------------------------------------------
* input bias
* ----------------------------------------------------------------------------

* Each pin gets its own divider at 2/3 of VDD (1.20 V at 1.8 V, 5.0 kohm
* Thevenin). The common mode sits above 1.0 V to keep the tail out of triode
* at ss and 1.62 V. A bench couples in through at most 330 fF.
XRTP VDD  LO_P VSS sky130_fd_pr__res_high_po w=0.69 l=14.81   $ 7.5 kohm
XRBP LO_P VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=30.73   $ 15 kohm
XRTN VDD  LO_N VSS sky130_fd_pr__res_high_po w=0.69 l=14.81   $ 7.5 kohm
XRBN LO_N VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=30.73   $ 15 kohm

* ----------------------------------------------------------------------------
* switching pair
* ----------------------------------------------------------------------------

XM1 OUTN LO_P TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ full steering at 0.27 V input
XM2 OUTP LO_N TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ full steering at 0.27 V input

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------

XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=2.2   $ 380 ohm, 0.55 V swing per side
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=2.2   $ 380 ohm, 0.55 V swing per side

* ----------------------------------------------------------------------------
* tail
* ----------------------------------------------------------------------------

* Use 33 units rather than 30 because the tail runs at 0.2 to 0.5 V drain
* against 0.78 V in the reference diode, which costs about 7 % of current.
XM3 TAIL NB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=264 l=0.5 nf=33 ad=39.44 as=39.44 pd=281.86 ps=281.86   $ 33 units

* ----------------------------------------------------------------------------
* coupling to the quad gates
* ----------------------------------------------------------------------------

* The quad gates are AC-coupled and held at VDD, so the on switch sees VDD plus
* half the swing. Its tail then rises by the same amount, which is the
* headroom that M5 lacks at 1.62 V with a DC-coupled LO.
XCCP OUTP LOP_I sky130_fd_pr__cap_mim_m3_1 w=18 l=18            $ 0.65 pF, 0.78 of the swing reaches the gates
XCCN OUTN LON_I sky130_fd_pr__cap_mim_m3_1 w=18 l=18            $ 0.65 pF, 0.78 of the swing reaches the gates
XRGP VDD  LOP_I VSS sky130_fd_pr__res_high_po w=0.69 l=10        $ 4.8 kohm, 3 ns with the coupling capacitor
XRGN VDD  LON_I VSS sky130_fd_pr__res_high_po w=0.69 l=10        $ 4.8 kohm, 3 ns with the coupling capacitor

.ends lo_buffer
