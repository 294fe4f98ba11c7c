.. ===========================================================================
.. trimmed_gain_window_4.rst: temperature law in DAC unit and base
.. ===========================================================================

Attempt 4 at trimmed_gain_window
================================

Change
------

This is the first attempt at the second-version bias (architecture, section
6), and it changes the architecture rather than sizes. trim_bias builds its
own temperature law from IREF: a Widlar current (a weak-inversion Vgs
difference across res_high_po) less a fixed, cascoded IREF copy. Both the DAC
base (18 units) and the binary fingers (1, 2, 4 and 8 units) mirror that
current, so I0's relative slope (+0.40 %/K at code 5, tt) no longer depends on
the code. VB is regulated by a loop that compares a copy of the replica
current with the DAC current and drives a PMOS pass device, and the VC
replica sits under a copy of the on quad device. The core had M8 at the size
of M5 and still carried its estimated well capacitors, and lo_buffer was the
first landing's.

Runs
----

``signoff sim signoff/anamix.toml trim_window --corner tt,ss_hot,ff_cold
--samples 0``, schematic. Window gains at 1.62 V -20 C / 1.62 V 85 C /
1.98 V -20 C / 1.98 V 85 C / 1.8 V 27 C are given in dB in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 4 (code, gains)
   * - tt
     - 4: 9.37 / 9.12 / 9.30 / 9.18 / 9.45
   * - ss_hot
     - 4: 8.62 / 9.03 / 7.85 / 8.64 / 8.71
   * - ff_cold
     - trim refused: the gain falls from 9.19 dB at code 11 to 8.81 dB at
       code 15

Result
------

At tt the window closed to 0.33 dB. At ss_hot, 1.98 V and -20 C fell to
7.85 dB, and at ff_cold the trim search refused readings that fall with the
code. The trim_range bench gave a margin of -2.00 dB, because the gain at
ss with low resistors falls from 8.78 dB at code 0 to 7.50 dB at code 15.

Analysis
--------

Subtracting a fixed current from the Widlar multiplies its resistor-corner
dependence by the same factor as its temperature slope, about 3 times. At
the low-resistor corners the upper codes then ask for more current than the
core can carry, the quad and M5 leave saturation, and the gain falls with the
code. The law was replaced by a constant-gm reference, whose gm follows
1/R of res_high_po, so that 1/gm of M5 and M6 tracks R_L without a
subtraction.
