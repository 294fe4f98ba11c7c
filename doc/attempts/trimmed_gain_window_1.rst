.. ===========================================================================
.. trimmed_gain_window_1.rst: longer M5 against supply sensitivity
.. ===========================================================================

Attempt 1 at trimmed_gain_window
================================

Change
------

M5 (and its replica M5R) went from L = 0.15 um, W = 240 um to L = 0.25 um,
W = 400 um, with W/L kept, to cut the DIBL that makes I0 follow the quad
tail, and with it VDD.

Runs
----

All at tt, schematic, ``signoff sim signoff/anamix.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - L = 0.15 um
     - L = 0.25 um
   * - I0 at 1.62 / 1.8 / 1.98 V, branch bench (mA)
     - 0.702 / 0.811 / 0.897
     - 0.811 / 0.892 / 0.944
   * - I0 at fixed VB, 1.62 / 1.8 / 1.98 V (mA)
     - 0.680 / 0.748 / 0.804
     - 1.028 / 1.104 / 1.133
   * - mix gain_db at code 5
     - 9.28
     - 9.67
   * - mix lo_if_isolation_db
     - 35.8
     - 30.1
   * - s11_max_db
     - -13.9
     - -12.4

Result
------

The spread of I0 over supply fell from -13/+11 % to -9/+6 %, but R_b5 and R_b6
parted by 6 ohm, which cost 5.7 dB of LO isolation, and the input lost 1.5 dB
of match. About half of the supply spread comes from the bias chain (the
replica current moves from 111.8 to 121.4 uA), which a longer M5 does not
touch. The trim_window bench was not run for this attempt, because the loss
of isolation and match already ruled the change out. The change was
reverted.
