.. ===========================================================================
.. design_notes.rst: design failures met, with cause and fix
.. ===========================================================================

===================
anamix Design Notes
===================

1 Input stage and quad headroom
===============================

The plan assumed a threshold of 0.45 V. The kit's nfet_01v8 reaches 3.3 uA/um
only at Vgs = 0.7 V (L = 0.15 um, tt, 27 C), so its threshold is nearer 0.65 V
(``make gmid``, ``doc/gmid_tt.csv``). With the LO high level at VDD, the stack
from the quad gate down to VSS holds Vgs_q, Vds5, I0 (R1 + R2) and Vgs6.

A DC sweep of the first cut (M5 and M6 at W = 60 um, quad on the substrate,
LO high at VDD, ideal VB and VC) gave these results at I0 = 1 mA:

* tt, 1.8 V: M5 in triode, Vds5 - Vdsat5 = -109 mV.
* ss_hot and ss_cold, 1.62 V: I0 could not reach 1 mA with VB at VDD.

The following fixes were made, in this order:

1. M5, M6 and M7 were widened to W = 240 um (gm/ID about 17 at 0.8 mA), so Vgs
   falls by about 0.1 V.
2. The LO reaches the quad gates through MIM capacitors inside lo_buffer, and
   the gates are held at VDD by poly resistors. The on gate then sits at VDD
   plus half the coupled swing (about 0.2 V), and the tails rise with it.
3. Each quad pair sits in its own p-well tied to its tail. The mix bench at
   ss_hot with a fixed VB gave 4 mV of M5 margin with the quad on the
   substrate and 113 mV with it body-tied, while the quad kept 140 mV. This
   reverses the plan's choice (quad on the substrate), which was made for a
   DC-coupled LO.
4. M8 is body-tied too, so VC stays under the PMOS headroom limit of
   trim_bias at 1.62 V.

The price of fix 2 is that a DC level on the LO pins no longer reaches the
quad. The s11 and noise decks therefore hold the quad gates directly, at VDD
plus and minus 0.2 V through 50 ohm.

2 Models and simulation
=======================

* The kit's deep n-well junction diodes (sky130_fd_pr__model__parasitic__diode_pw2dn
  and sky130_fd_pr__diode_pw2nd_05v5) stopped the mix transient with
  "Timestep too small" on the supply branch at every reltol tried. The well
  junctions of M5, M8, the quad pairs and the followers are modelled instead
  as estimated capacitances to VDD (0.1 fF/um2 of area plus 0.37 fF/um of
  edge), like the wire loads.
* The stand-alone ngspice runner first accepted a log in which a transient had
  stopped with "Timestep too small". It now fails on that message, on
  "doAnalyses" and on any "Error:" line.

3 Bias and buffers
==================

* trim_bias, temperature branch: the first cut took a large Widlar current
  (about 120 uA at the summing node) less a fixed 94 uA IREF copy. That gave
  +0.52 %/K, and the resistor corner moved I0 at code 5 by 0.38 mA. The
  branch now subtracts a smaller IREF copy (XMPS, 10 fingers of 6.25 uA) from
  a Widlar set by XRW (l = 3.0 um), for +0.24 %/K. At code 5, 27 C and
  1.8 V, I0 is 0.82 mA at tt, 0.70 mA at ss/high and 0.69 mA at ff/high,
  against 0.99 mA at ss/low and ff/low (branch deck, schematic). A high R_L
  thus gets a lower current, which is the direction the gain needs.
* trim_bias, supply: at a fixed VB, I0 moved from 0.680 to 0.804 mA between
  1.62 and 1.98 V, because M5 (L = 0.15 um) sees DIBL from a drain that
  follows VDD, while the replica M5R is diode-connected. An NMOS copy of the
  on quad device (XMQR, gate at VDD) now sits between VB and the drain of M5R,
  so the replica's drain follows VDD too. I0 then stays within 2 to 4 % of
  eight times the replica current at every supply. The rest of the spread
  comes from the VB source PMOS, which runs out of headroom at 1.62 V (a
  pending row), and from the summing node (+-2 %).
* trim_bias, branch balance: with I0 about 2 % above eight times the replica
  current, the VC replica held M7's drain low and I7/I5 reached 0.977 at
  ss_cold. XM8R was narrowed from w = 15 to 12 um.

* lo_buffer: with its inputs biased at 1.0 V the tail fell into triode at
  ss and 1.62 V (0.13 V across it, 1.16 mA). The inputs are biased at two
  thirds of VDD by matched res_high_po dividers, and the tail has 33 units.
* if_buffer: at L = 0.15 um the follower's gds held the gain to 0.933 to
  0.94. The followers use L = 0.25 um.

4 Trim procedure
================

The first trim search referred the IF amplitude to the matched port level,
half the source EMF. Because the trim moves I0, it moves R_in with R_b, and
the tester reading of a matched micromixer follows R_L/(R_s + R_in) rather
than the port gain. At tt the reading reached 9.5 dB only at code 11, where
the port gain was 10.55 dB and R_in about 40 ohm, and the window then reached
11.43 dB at 1.98 V and -20 C.

The tester still reads only the IF amplitude, at a calibrated source level,
as the specification states. It refers the reading to the port with a
characterised port factor for each code, 20 log(|V_pin|/(V_s/2)), measured
once from the schematic at tt, 27 C and 1.8 V (``make port-table``). At tt
the estimate equals the port gain within 0.001 dB. At the resistor corners
R_in at the picked code differs from the table, and the estimate is off by
0.52 dB at ss/high and 0.59 dB at ff/low. This error is a project row
(trim_port_error, at most 0.6 dB) and takes about half of the trimmed gain
window. The three attempts at that row are recorded under ``doc/attempts``.

5 Input stage runs
==================

The runs below are ``make branch`` (``signoff sim signoff/anamix.toml branch``)
on the schematic at code 5, with the quad gates at VDD and no LO.

The ratio I7/I5 is given over supply at each corner in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - tt
     - 0.981
     - 0.991
     - 1.000
   * - ss_hot
     - 0.991
     - 0.997
     - 1.002
   * - ss_cold
     - 0.986
     - 0.992
     - 0.998
   * - ff_cold
     - 0.978
     - 1.003
     - 1.023

I0 and the branch resistances at tt over temperature are given below.

.. list-table::
   :header-rows: 1

   * - Temperature
     - I0 (mA)
     - R_b5 (ohm)
     - R_b6 (ohm)
     - R_in at DC (ohm)
   * - -20 C
     - 0.716
     - 97.9
     - 97.2
     - 48.8
   * - 27 C
     - 0.817
     - 98.8
     - 99.3
     - 49.5
   * - 85 C
     - 0.916
     - 102.5
     - 103.7
     - 51.5

The 16-code sweep at tt (``make sweep``, transient, port gain) runs from
6.92 dB at code 0 to 11.21 dB at code 15, monotonic, with steps from 0.62 dB
(code 0 to 1) down to 0.08 dB (code 14 to 15). The first four steps exceed
0.4 dB, because the gain is concave in I0 and the DAC is linear. This is a
pending row.

6 Wire loads
============

Every net between blocks carries an estimated wire capacitance until the
macro is drawn. The values are listed in the table below and are placed in
``cells/anamix.spice`` and, for the tails, ``cells/mixer_core.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Load (fF)
   * - RF
     - 40
   * - LOP_I, LON_I
     - 30 each
   * - IFP_I, IFN_I
     - 25 each
   * - IF_P, IF_N
     - 30 each
   * - VB, VC
     - 20 each
   * - NB_LO, NB_IF
     - 15 each
   * - TAILA, TAILB
     - 30 each

7 LO-to-IF isolation
====================

The first landing gave 35.5 dB of LO-to-IF isolation at tt with no mismatch
at all. Two causes were tried on the mix bench at tt with mismatch off
(``signoff sim signoff/anamix.toml mix --corner tt --samples 0``, schematic).
A 60 fF capacitor added to TAILA lowered the isolation to 30.8 dB, while M8
at the width of M5 raised it to 40.3 dB with a branch error of +2.6 %. The
LO fundamental therefore came mostly from the unequal drain capacitance of
M5 (240 um) and M8 (120 um) on the two tails, which the quad charges and
discharges at twice the LO as both switches pass through the low crossing.

M8 now has the size of M5, and the VC replica device XM8R is 24 um (1/10 of
M8, as before), which gives a branch error of -0.7 % and an isolation of
45.2 dB at tt. The wider cascode lowers the gain at code 5 from 9.29 to
8.81 dB, because D7 carries twice the capacitance behind 1/gm8, and the trim
takes about one code more.

8 Bias
======

trim_bias now builds its own temperature law from IREF. A Widlar current
(XMA and XMW in weak inversion across the res_high_po XRW) less a fixed IREF
copy (XMS) flows in XMWP and XMT, and both the DAC base (18 units) and the
binary fingers (1, 2, 4, 8 units) mirror XMT, so the relative slope of I0 does
not depend on the code. VB is regulated: XM7S copies the replica's XM6R under
a cascode at VC, the copy returns to X through the XMPS mirror against the DAC
current, and X drives the PMOS pass device XMPB. The failures met on the way
are listed below, with the runs that found them (operating points on the
schematic at 27 C and 1.8 V unless stated).

* A Widlar referenced to the IREF diode XMREF gave only +0.14 %/K, because
  XMREF runs in moderate inversion and its Vgs difference to XMW is far from
  PTAT. XMA is now a separate weak-inversion diode at 25 uA, and XMS takes
  21 uA off the Widlar current. I_T rises by +0.43 %/K and I0 at code 5 by
  +0.40 %/K at tt.
* Every PMOS copy of PREF moved 4 to 5 % over 1.62 to 1.98 V, because XMNP
  has no cascode and PREF follows the supply. The law now has its own
  cascoded IREF copy (XMN2, XMN2C) into the PMOS reference PT, and XMPA,
  XMTP and XMW are cascoded (PCAS, NCAS). I_T moves 0.6 % over supply.
* The sense mirror's diode node sat about 1.1 V below VDD, which put XM8S in
  triode and the sense copy 10 % off. The NMOS follower XMLS now lifts PS a
  Vgs above the mirror gate PG, and the cascode XMPY holds the drain of XMPX
  near the level of PS, so the regulation error at tt fell to 1.8 %
  (mix bench, tt).
* The VC replica and the sense cascode XM8S each sit under a copy of the on
  quad device (XMQC, XMQS), so the drain of XM8R follows VDD as TAILB does.
  The branch error at tt is +0.61 % (mix bench, tt).

The loop has 68 to 70 dB of DC gain and 59 to 64 degrees of phase margin at
codes 0 and 15 at tt and ff_cold (vb_loop bench). The bench opens the loop at
XRG, between X and the pass gate, with a current across XRG (a series voltage)
and a shunt current into XG, and combines the two by Middlebrook's double
injection. The start-up bench ramps VDD and IREF from 0 V in 1 us and finds
I0 within 0.001 % of its settled value at all four corners.

The open cases are listed below. They are listed in signoff/pending.

* At ss_hot and ss_cold, code 15 asks for more current than the core can
  carry at 1.62 V. VB reaches VDD, the loop saturates and has no unity-gain
  crossing, so vb_loop_stability has no figure there (code 0 gives 66
  degrees at ss_hot).
* The resistor-corner dependence of I_T is amplified by XMS together with
  the slope. At the low-resistor crossings the upper codes ask for more
  current than the core can carry, and the gain falls from code 0 to 15
  (trim_range at ss_low, 8.78 to 7.50 dB). The law needs a steeper Widlar
  (a larger PTAT share) and less subtraction.
