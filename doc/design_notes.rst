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
plus and minus 0.2 V through 50 ohm (section 4).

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

* lo_buffer: with its inputs biased at 1.0 V the tail fell into triode at
  ss and 1.62 V (0.13 V across it, 1.16 mA). The inputs are biased at two
  thirds of VDD by matched res_high_po dividers, and the tail has 33 units.
* if_buffer: at L = 0.15 um the follower's gds held the gain to 0.933 to
  0.94. The followers use L = 0.25 um.

4 Wire loads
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
