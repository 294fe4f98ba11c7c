.. ===========================================================================
.. i0_supply_1.rst: DAC reference held flat over supply
.. ===========================================================================

Attempt 1 at i0_supply
======================

Change
------

The netlist change of this attempt is not kept on main, neither on a branch
nor as a patch, and the text below is its only description. Main has neither
the four changes to the reference nor the shorter XRR. XMSU still feeds XMR1
through XMCR, XMR2C still has its gate on NCR, XMPP is 16 um wide in two
fingers, NCAS still comes from the uncascoded XMPQ on PREF, and XRR is
11.5 um long.

The DAC current rose 1.0 to 2.0 % from 1.62 to 1.98 V (transient at the
picked code, extracted core). The constant-gm reference drops only about
60 mV across XRR, so a shift of 1 mV between XMR1 and XMR2 moves I0 by more
than 1 %. Four paths into that balance followed VDD, and trim_bias now closes
each of them:

* The start-up current of XMSU (1.1 to 1.4 uA from PREF, 5 % more at 1.98 V)
  no longer flows into XMR1. XMSU now charges a node SU that XMSS, a finger of
  XMR1 on NR, holds near VSS once the reference runs. While NR is low, SU rises
  and XMSI pulls PR down. XMCR is removed.
* The cascode XMR2C is regulated. XMGB senses the drain of XMR2 and drives
  the gate of XMR2C, loaded by XMGP (l = 4 um, about 0.6 uA from PR). The
  drain of XMR2 moved 3.8 mV over supply at ff_cold, and a plain cascode with
  a fixed gate still let it move 1.1 to 1.7 mV (l = 1 to 4 um). It now holds
  within 0.3 mV.
* PCAS sits lower (XMPP w = 8 um, one finger), so the PMOS mirror devices of
  the reference and of its copy XMTP are 80 mV or more in saturation at
  1.62 V, where they were within 20 to 35 mV of the edge. XMRF is twice as
  wide, so NB sits lower and the cascode XMRPBC stays in saturation at 85 C
  under the lower PCAS.
* NCAS is fed by a cascoded copy of the reference (XMPQ, XMPQC) in place of
  an uncascoded PMOS on PREF, which moved the DAC drains by 11 mV.

XRR is shortened from 11.5 to 9.9 um, so the DAC current at tt and 1.8 V is
within 0.2 % of its old value at codes 4 and 10. The VB loop, the replicas and
the core are unchanged. The core is simulated from its C-only extraction, the
other blocks from their schematics.

Run
---

Before is the committed design, after is this change, with the same commands:

* ``signoff sim signoff/anamix.toml trim --corner ff_cold,tt,ss_hot,ss_cold --samples 0 -j 2``
* ``signoff sim signoff/anamix.toml startup --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2``
* ``signoff sim signoff/anamix.toml vb_loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2``
* ``signoff sim signoff/anamix.toml trim_window --corner ff_cold,ss_hot --samples 0 -j 2``
* ``signoff sim signoff/crossings.toml trim --corner ff_hv_hot_hr,ff_lv_hot_lr --samples 0 -j 2``
* ``signoff sim signoff/anamix.toml trim_range --corner tt --samples 0 -j 2``

With two corners run at a time, a trim corner takes 180 to 200 s, a crossing
190 to 240 s, a trim_window corner 320 to 390 s, trim_range 250 to 260 s, and
startup and vb_loop under 30 s for all four corners together.

Figure
------

i0_supply (limit -1 to 1 %) and the other rows of the trim bench, at the
code that each run picked. The last four rows are the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - i0_supply (%)
     - Gain (dB)
     - M5 margin (mV)
     - Quad margin (mV)
     - VB regulation (%)
     - Branch error (%)
   * - ff_cold, before
     - 10
     - +1.008
     - 11.149
     - 467.5
     - 160.7
     - -0.632
     - +0.940
   * - ff_cold, after
     - 10
     - -0.002
     - 11.018
     - 475.1
     - 168.9
     - -0.636
     - +0.949
   * - tt, before
     - 4
     - +0.700
     - 9.457
     - 245.8
     - 157.7
     - -0.332
     - +0.531
   * - tt, after
     - 5
     - -0.234
     - 9.523
     - 242.8
     - 154.6
     - -0.330
     - +0.525
   * - ss_hot, before
     - 2
     - +0.372
     - 8.361
     - 46.1
     - 116.3
     - +0.017
     - -0.306
   * - ss_hot, after
     - 3
     - -0.500
     - 8.552
     - 36.3
     - 105.7
     - +0.070
     - -0.395
   * - ss_cold, before
     - 2
     - -0.365
     - 9.059
     - 21.7
     - 259.2
     - +0.290
     - -1.091
   * - ss_cold, after
     - 3
     - -2.203
     - 9.138
     - 18.7
     - 255.9
     - +0.314
     - -1.144
   * - ff_hv_hot_hr, before
     - 5
     - +2.623
     - 8.242
     - 527.2
     - 37.4
     - -0.745
     - +1.446
   * - ff_hv_hot_hr, after
     - 6
     - +1.904
     - 8.157
     - 533.2
     - 43.3
     - -0.750
     - +1.467
   * - ff_lv_hot_lr, before
     - 10
     - +2.037
     - 8.514
     - 55.0
     - 38.0
     - +0.761
     - -0.455
   * - ff_lv_hot_lr, after
     - 10
     - +1.175
     - 8.505
     - 56.8
     - 39.6
     - +0.740
     - -0.433

The trim window (limit 8.5 to 10.5 dB), gains at 1.62 V -20 C / 1.62 V 85 C
/ 1.98 V -20 C / 1.98 V 85 C / 1.8 V 27 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gains (dB)
     - Range (dB)
   * - ff_cold, before
     - 10
     - 10.440 / 8.514 / 11.149 / 9.158 / 10.066
     - 8.514 to 11.149
   * - ff_cold, after
     - 10
     - 10.357 / 8.505 / 11.018 / 9.132 / 10.003
     - 8.505 to 11.018
   * - ss_hot, before
     - 2
     - 9.059 / 8.361 / 9.391 / 8.595 / 9.058
     - 8.361 to 9.391
   * - ss_hot, after
     - 3
     - 9.138 / 8.552 / 9.362 / 8.759 / 9.160
     - 8.552 to 9.362

startup.i0_error_pct is 0.000 % at every corner and both codes, before and
after. vb_loop gives 63.8 to 67.1 deg at tt and 62.6 to 67.0 deg at ff_cold
before, 64.0 to 67.3 deg and 62.9 to 67.2 deg after, and no unity-gain
crossing at code 15 at ss_hot and ss_cold in both. trim_range_margin_db is
0.423 dB before and 0.417 dB after, at ff with low resistors in
both.

Result
------

The DAC current now moves 0.15 to 0.19 % over supply at every corner and
crossing. i0_supply is met at ff_cold (-0.002 %), tt and ss_hot, and falls
from +2.62 to +1.90 % and from +2.04 to +1.18 % at the two ff crossings. It
is missed at ss_cold (-2.20 %), where it was met, so the row is not closed
and the worst of the four corners is worse than before (2.20 against
1.01 %). The window narrows at ff_cold (high end 11.15 to 11.02 dB) and is
met at ss_hot, which now picks code 3, but its low end at ff_cold is 0.009 dB
lower. At ss_hot the M5 margin falls from 46.1 to 36.3 mV with the higher
code, crossing_gain at ff_hv_hot_hr falls from 8.24 to 8.16 dB, and the
trim range margin falls from 0.423 to 0.417 dB.

Analysis
--------

A short transient at the code picked before (10 to 20 ns, the trim bench's
own window, run outside the project on the same extracted core) splits
i0_supply into the DAC current, the replica current against the DAC (the VB
loop's sense path) and the core's I0 against the replica, before and after:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - DAC (%)
     - Replica / DAC (%)
     - I0 / replica (%)
   * - ff_cold, 10
     - +1.25 / +0.19
     - -0.96 / -0.93
     - +0.73 / +0.75
   * - tt, 4
     - +1.10 / +0.15
     - -0.74 / -0.72
     - +0.36 / +0.38
   * - ss_hot, 2
     - +0.98 / +0.15
     - -0.59 / -0.58
     - -0.02 / -0.01
   * - ss_cold, 2
     - +1.99 / +0.17
     - -0.68 / -0.65
     - -1.64 / -1.48
   * - ff_hv_hot_hr, 5
     - +0.97 / +0.15
     - -0.68 / -0.66
     - +2.34 / +2.53
   * - ff_lv_hot_lr, 10
     - +1.08 / +0.16
     - -1.40 / -1.38
     - +2.38 / +2.43

The change removes the DAC term and leaves the other two as they were. The
rise of the DAC had hidden a spread of about 4 % in the core-to-replica
term, from -1.5 % at ss_cold to +2.5 % at the ff crossings. That term follows
from the replica's drain. XMQR has its drain at VB, which falls as VDD rises
while TR rises, so VB - TR shrinks to 51 to 164 mV at 1.98 V at the ff
corners and XMQR nears triode. TR then rises 0.81 to 0.95 times the supply
step while TAILA rises 1.01 to 1.02 times it. At ss_cold the drain of XM5R
sits 50 mV below that of M5 at 1.62 V, so the replica underreads there and
the loop runs I0 high. With a spread of 4 %, no slope of the DAC puts all six
cases within 1 %. In a side run on an earlier version of this change
(XMPP w = 6 um, otherwise equal), six 1/8 copies in XMQR in place of four
lowered I0 at ss_cold and 1.62 V by 1.6 % and moved i0_supply to -0.86 % at
ss_cold and +0.79 % at ff_cold, at the codes picked before, but to +3.08 and
+1.91 % at the ff crossings. The row needs a replica whose drain does not
collapse at 1.98 V, which is outside the DAC.

On the earlier version, the start-up bench passed with XMSI removed as
well, because the follower XMRF already holds PR a Vgs below NB and so turns
the mirror on from zero. The start-up branch is kept, but the bench does not
exercise it.

Without the start-up current, the reference follows the resistor corner more
steeply. At ff, 85 C and code 10 (operating point of the schematic macro with
the LO at rest), the DAC current from high to low resistors rises 1.41 times
against 1.35 times before, where XRR itself differs 1.33 times. Against tt,
the DAC current moved by -3.0 % at ff, 85 C with high resistors, by -1.6 % at
ss_cold and by +1.8 % at ff, 85 C with low resistors. The start-up current had
compressed this, because it is a fixed IREF copy and so a larger share of the
reference at low current. With these shifts the trim picks one code higher at
tt, ss_hot, ss_cold and ff_hv_hot_hr.
