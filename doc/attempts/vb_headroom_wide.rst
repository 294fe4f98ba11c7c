.. ===========================================================================
.. vb_headroom_wide.rst: wider input stage for VB headroom at 1.62 V
.. ===========================================================================

Wider input stage for the VB headroom at 1.62 V
===============================================

Change
------

The cells of this attempt are not kept on main, neither on a branch nor as a
patch. The list below gives its netlist change device by device.

The input stage stacks R_L, the on quad device, M5, R1, the RF pin, R2 and
the diode M6 from VDD down, and VB = Vgs5 + I0 (R1 + R2) + Vgs6 (architecture,
section 3). At ss and 1.62 V this stack reaches VDD at code 15, so the VB loop
saturates, and M5 is squeezed between the source level that R1, R2 and M6 set
and a tail held low by the quad's Vgs. This attempt lowers each term of the
stack:

* M5, M6, M7 and M8 are 1.5 times as wide at the same length (360/0.15 um,
  72 fingers of 5 um, against 240/0.15 um). The replicas in trim_bias follow
  at the same density: XM5R, XM6R and XM7S at 45 um (9 fingers), XM6L, XM8R
  and XM6C at 15 um (3 fingers).
* R1 and R2 are shortened from l = 2.4 to 2.0 um (29 to 24 ohm), and the
  sixteen R1 and R2 copies of the VB replica with them.
* XMR1 and XMR2 of the constant-gm reference keep their width, so the DAC
  current is the same at every code (116.8 uA in the VB replica at tt, code 5,
  before and after).

The change is in the schematic only. The drawn core,
cells/layout/mixer_core.py, still has the old sizes, so every figure below is
from the schematic core.

A width of 2 times was tried first, with XMR1 and XMR2 widened with it. The
gain at tt, code 5 fell from 10.41 to 8.44 dB, the trim picked codes 10 to 12
instead of 0 to 1, and the M5 margin at ss_cold did not improve (29.6 mV). At
2 times with XMR1 and XMR2 at their old width and R1, R2 at 2.0 um, the gain
at code 5 was 9.45 dB, the M5 margin at ss_cold 45.5 mV and the S11 at ff_cold
-9.43 dB. At 1.5 times with R1 and R2 at 1.6 um (19 ohm), the M5 margin at
ss_cold was 74.6 mV but the S11 at ff_cold, code 15 was -9.21 dB, which leaves
nothing for the extraction. These trials trimmed with the committed port
factor table. 1.5 times with 2.0 um is the case recorded here.

Runs
----

Every run is on the schematic core, with ``--schematic --samples 0 -j 2``.
The figures before the change come from the same commands in an unchanged
copy of the project.

.. code-block:: text

   signoff sim signoff/anamix.toml vb_loop --corner ss_cold,ss_hot,tt,ff_cold
   signoff sim signoff/anamix.toml trim --corner ss_cold,tt,ss_hot
   signoff sim signoff/anamix.toml trim --corner ff_cold
   signoff sim signoff/anamix.toml s11 --corner tt,ss_cold,ss_hot,ff_cold
   signoff sim signoff/anamix.toml mix --corner tt
   signoff sim signoff/anamix.toml iip3 --corner tt,ss_cold,ff_cold
   signoff sim signoff/anamix.toml trim_range code_sweep --corner tt
   signoff sim signoff/crossings.toml vb_loop --corner ss_lv_cold_lr,ff_hv_hot_lr
   signoff sim signoff/crossings.toml trim --corner ss_lv_cold_lr,ff_hv_hot_lr

The trim reads the characterised port factor table, which depends on the
input stage. The table was rebuilt from the changed schematic with
``make port-table-built``, and it reads 0.65 to 0.68 dB lower than the
committed one at every code. The trim, iip3 and trim_range runs after the
change used the rebuilt table, put in place of anamix/port_factor_tt.csv in a
copy of the project. With the committed table, the trim at ss_lv_cold_lr
picked code 4 with a port error of 1.36 dB and a gain of 10.77 dB, over the
crossing's 10.5 dB.

Figures
-------

Phase margin of the VB loop at codes 0 and 15 (vb_loop):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, code 0 / 15 (deg)
     - After, code 0 / 15 (deg)
   * - ss_cold
     - 82.2 / no crossing
     - 71.9 / 91.1
   * - ss_hot
     - 70.9 / no crossing
     - 69.2 / 82.1
   * - tt
     - 67.7 / 64.4
     - 68.3 / 65.0
   * - ff_cold
     - 67.5 / 63.2
     - 68.4 / 64.4
   * - ss_lv_cold_lr
     - 89.4 / no crossing
     - 78.7 / no crossing
   * - ff_hv_hot_lr
     - 66.4 / 61.8
     - 67.3 / 62.9

At ss_cold, code 15 the loop now crosses unity at 107 kHz with a low-frequency
loop gain of 31.8 dB, against 67 dB at code 0. VB is 1.574 V there (1.616 V
before) and the pass device has 46 mV across it, so the loop regulates with
little to spare.

Trim bench at the picked code (trim). Margins are Vds - Vdsat, transient
minimum.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Picked code
     - 1 / 2
     - 0 (out of range) / 0
     - 0 (out of range) / 0
     - 5 / 5
   * - Gain at the corner (dB)
     - 9.48 / 9.52
     - 9.52 / 9.17
     - 8.90 / 8.35
     - 10.87 / 11.06
   * - Trim port error (dB)
     - 0.00 / 0.00
     - 0.36 / 0.38
     - 0.36 / 0.38
     - 0.50 / 0.52
   * - M5 margin (mV)
     - 266.6 / 307.1
     - 31.4 / 76.4
     - 60.7 / 116.6
     - 497.2 / 539.1
   * - M8 margin (mV)
     - 307.6 / 343.0
     - 80.6 / 112.5
     - 117.6 / 161.6
     - 537.1 / 571.5
   * - Quad margin (mV)
     - 191.7 / 175.4
     - 266.3 / 264.2
     - 127.3 / 125.4
     - 213.8 / 208.2
   * - Branch error (%)
     - 0.59 / 0.63
     - -0.65 / -0.01
     - -0.01 / 0.29
     - 0.80 / 0.88
   * - VB regulation error (%)
     - -0.35 / -0.40
     - 0.16 / 0.07
     - -0.09 / -0.17
     - -0.65 / -0.76
   * - I0 over supply (%)
     - 0.76 / 0.84
     - 0.08 / 0.60
     - 0.45 / 0.66
     - 0.58 / 0.66

Each cell gives the figure before / after.

The crossings (trim, signoff/crossings.toml):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_lv_cold_lr, before / after
     - ff_hv_hot_lr, before / after
   * - Picked code
     -
     - 1 / 2
     - 5 / 5
   * - Gain (dB)
     - 8.5 to 10.5
     - 10.02 / 10.29
     - 9.33 / 9.49
   * - Branch error (%)
     - +-2
     - -2.04 / -1.18
     - 0.93 / 1.16
   * - M5 margin (mV)
     - >= 50
     - -22.2 / 14.7
     - 471.0 / 523.3
   * - M8 margin (mV)
     - >= 50
     - 45.3 / 67.4
     - 528.9 / 569.4
   * - Quad margin (mV)
     - >= 50
     - 281.7 / 271.4
     - 82.4 / 75.1
   * - VB regulation error (%)
     - +-1
     - 0.91 / 0.74
     - -0.71 / -0.83
   * - I0 over supply (%)
     - +-1
     - -2.76 / -0.77
     - 2.15 / 2.84

Match, gain, linearity and range:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - After
   * - S11, worst code (dB), tt
     - <= -9
     - -14.92 (code 15)
     - -11.98 (code 15)
   * - S11, ss_cold
     - <= -9
     - -16.10 (code 0)
     - -12.64 (code 15)
   * - S11, ss_hot
     - <= -9
     - -15.79 (code 0)
     - -13.31 (code 0)
   * - S11, ff_cold
     - <= -9
     - -12.27 (code 15)
     - -10.16 (code 15)
   * - Gain at code 5, tt (mix, dB)
     - >= 8
     - 10.41
     - 10.31
   * - LO-to-IF isolation, tt, no mismatch (dB)
     - >= 40
     - 40.97
     - 41.23
   * - Gain settling, tt (dB)
     - <= 0.02
     - 0.0077
     - 0.0142
   * - Supply current, tt, code 15 (mA)
     - <= 13
     - 7.20
     - 7.21
   * - IIP3 at the trimmed code, tt / ss_cold / ff_cold (dBm)
     - >= -10
     - -1.28 / -2.66 / -2.63
     - -2.05 / -3.37 / -3.67
   * - Trim range margin, tt bench (dB)
     - >= 0.15
     - -0.33 (ss, high R, code 0)
     - 0.10 (ss, high R, code 0)
   * - Largest / smallest gain step (dB)
     - <= 0.4 / >= 0
     - 0.277 / 0.094
     - 0.324 / 0.113

On the schematic, the trim range was already missed before the change,
because ss with high resistors reads 9.83 dB at code 0. The extracted core
reads lower and meets it (README).

Analysis
--------

The wider devices close vb_loop_stability and headroom_m5 at ss_cold and
ss_hot on the schematic. At the same I0, Vgs5 and Vgs6 fall by 22 to 26 mV at
tt (gm/ID of M5 rises from 16.5 to 17.5 at 0.8 mA), and the shorter R1 and R2
take 17 % off the I0 R drop. At ss_cold, code 15 VB falls from 1.616 V to
1.574 V, the pass gate rises from 0.09 to 0.49 V, and the M5 margin at the
picked code rises by 45 mV. The trim at ss now picks code 0 in range, where
before code 0 was out of range on the schematic.

The crossing ss_lv_cold_lr is not closed. The M5 margin rises by 37 mV to
14.7 mV, and the loop at code 15 still has no unity-gain crossing. In the
operating point of the vb_loop bench at code 15, the low resistors raise I0 to
1.11 mA, VB sits at 1.613 V, the pass gate at 0.12 V, and XM5R runs in triode
(Vds 47 mV, Vdsat 74 mV). The M8 margin, the branch balance and I0 over
supply do pass there now. At ff_hv_hot_lr the quad margin falls by 7 mV to
75.1 mV and I0 over supply rises from 2.15 to 2.84 %, so that row stays
missed.

Width cannot buy much more. The gate capacitance of the input devices is
already a large part of their admittance at 2.45 GHz (before the change the
real part of Z_in at tt, code 0 falls from 52.6 ohm at 0.4 GHz to 45.1 ohm at
2.5 GHz), and the added capacitance shunts the RF current at the source of M5
and at G6. At 1.5 times the width the real part at 2.5 GHz falls to 37.3 ohm,
the port factor falls 0.65 dB, and the S11 at ff_cold, code 15 loses 2.1 dB.
At 2 times the width the gain lost to that capacitance made the trim pick a
higher I0, which took back the Vgs gained. R1 and R2 can be lowered only until
the S11 at ff_cold, code 15 reaches the limit, and 2.0 um leaves 1.16 dB on
the schematic, against 0.37 dB that the extraction cost before this change.

At ss_lv_cold_lr the quad margin is 271 mV while M5 has 14.7 mV. The
headroom is not short in total, but the tail, which sits a quad Vgs below a
gate at VDD plus half the LO swing, gives most of it to the quad. The
remaining M5 margin has to come from the tail level (the quad gate bias) or
from a smaller I0 at code 15 at the low-resistor corner, not from the input
stage.

The following are needed before this change can be signed off:

* The core layout must be redrawn with the new M5 to M8 and R1, R2, and the
  extracted runs repeated. The drawn core added about 0.4 dB to the S11 at
  ff_cold before.
* The port factor table must be regenerated (``make port-table``).
* The planted M7 fault patch must be made again for the new M7.
* The trimmed window, noise, IF bandwidth, start-up and model rows were not
  run. The gain at ss_hot after trim fell from 8.90 to 8.35 dB on the
  schematic, which is under the window's 8.5 dB at 1.62 V and 85 C. XMR1 and
  XMR2 now run at 0.64 to 1.07 times the current density of M5 and M6 over the
  codes at tt (0.43 to 0.71 before), which can move the temperature law of the
  gain.
