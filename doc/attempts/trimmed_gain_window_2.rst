.. ===========================================================================
.. trimmed_gain_window_2.rst: quad replica in the VB replica
.. ===========================================================================

Attempt 2 at trimmed_gain_window
================================

Change
------

An NMOS copy of the on quad device (XMQR, gate at VDD) was put between VB and
the drain of the replica M5R in trim_bias, so that M5R sees a drain that
follows VDD as the quad tail does. The temperature branch was retuned to
keep I0 at about 0.8 mA at code 5 (XRW l = 3.0 um, XMPS 10 fingers), and the
characterised port factor table was regenerated. The trim reads the IF alone
and refers it to the port with that table.

Runs
----

``signoff sim signoff/anamix.toml branch --corner tt --at vdd=1.62,1.8,1.98``
and ``signoff sim signoff/anamix.toml trim_window --corner tt``, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - I0 at 1.62 / 1.8 / 1.98 V, code 5 (mA)
     - 0.702 / 0.811 / 0.897
     - I0 over 8 x replica: 1.04 / 1.02 / 1.02
   * - Picked code at tt
     - 6
     - 6
   * - Window gains, 1.62 V -20 C / 1.62 V 85 C / 1.98 V -20 C / 1.98 V 85 C / 1.8 V 27 C (dB)
     - 8.81 / 8.35 / 10.40 / 9.46 / 9.55
     - 9.44 / 8.65 / 10.13 / 9.20 / 9.56

Result
------

The row is met at tt (8.65 to 10.13 dB). The remaining supply spread comes
from the VB source PMOS, which has 16 mV of margin at 1.62 V, and from the
channel-length modulation of the summing node (about 2 % each way).
