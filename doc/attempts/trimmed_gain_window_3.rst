.. ===========================================================================
.. trimmed_gain_window_3.rst: steeper temperature slope, higher base
.. ===========================================================================

Attempt 3 at trimmed_gain_window
================================

Change
------

The temperature branch of trim_bias was steepened and its base raised by
about one code: 24 PMOS fingers (150 uA) into XMA, 14 fingers subtracted by
XMPS, XRW l = 2.85 um. I0 at code 5 and tt went from 0.82 to 0.87 mA and
its slope from +0.24 to about +0.31 %/K.

Runs
----

``signoff sim signoff/anamix.toml trim_window --corner tt,ss_hot,ff_cold``
and ``signoff sim signoff/anamix.toml trim_range --corner tt``, schematic.
Window gains at 1.62 V -20 C / 1.62 V 85 C / 1.98 V -20 C / 1.98 V 85 C /
1.8 V 27 C, in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 2 (code, gains)
     - Attempt 3 (code, gains)
   * - tt
     - 6: 9.44 / 8.65 / 10.13 / 9.20 / 9.56
     - 5: 9.30 / 8.87 / 9.98 / 9.42 / 9.64
   * - ss_hot
     - 4: 8.51 / 8.24 / 9.19 / 8.72 / 8.92
     - 3: 7.82 / 8.29 / 8.44 / 8.79 / 8.67
   * - ff_cold
     - 13: 10.48 / 8.02 / 11.57 / 8.89 / 10.09
     - 12: 10.51 / 8.03 / 11.61 / 8.73 / 10.15
   * - trim_range_margin_db (ff, low resistors)
     - 0.113
     - 0.073

Result
------

The window narrowed at tt but fell below 8 dB at ss_hot and 1.62 V, -20 C,
which would also break conversion_gain at ss_cold, and ff_cold did not move.
At ff_cold the trim lands on code 12 or 13 with I0 of 1.3 to 1.7 mA. There
the quad margin falls to -30 mV at 1.98 V and 85 C, and the gain falls by
2.5 to 2.9 dB from -20 to 85 C. At ss_hot the IF-only trim reads 0.52 dB
above the true port gain, because the high resistors raise R_in above the
characterised port factor. The change was reverted to attempt 2.

Analysis
--------

A matched micromixer holds R_b = 2 R_in, and R_b must follow R_L to hold the
port gain, so R_in moves with the res_high_po corner (+13.8 and -14.8 %). A
tester that knows only the source EMF and a characterised port factor is
therefore off by about 0.5 dB at the resistor corners. That leaves about
+-0.3 dB of the +-1 dB window for supply and temperature after half a trim
step. The transistors show +-0.5 to +-1.5 dB of supply and temperature drift
at ss_hot and ff_cold.
