.. ===========================================================================
.. dac_step_1.rst: DAC base and span for four sigma of the spread
.. ===========================================================================

Attempt 1 at the DAC step near the picked codes
===============================================

Change
------

The DAC keeps its base of 21 units and its binary 1, 2, 4 and 8 units. XMT,
which sets the current of one unit, goes from 200 to 180 units, so every
code carries 11 % more current. The netlist change is kept beside this record
as dac_step_1.patch. The low-threshold stage is drawn, the core is simulated
from its extraction, and the other blocks are schematics.

Runs
----

::

   signoff sim signoff/anamix.toml trim_range code_sweep --corner tt --samples 0
   signoff sim signoff/anamix.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4
   signoff sim signoff/anamix.toml mix --corner tt --samples 10 -j 4

The step needed was found from a fit before the change. The tt code sweep was
fitted as a cubic in ln(I), with I the DAC current in units, and each
crossing of the trim_range bench was given its own offset and slope in ln(I)
from its two end codes. Base and unit were then searched for the smallest
step next to every crossing's picked code, with codes 0 and 15 bracketing
9.5 dB with 0.15 dB plus four sigma to spare at every crossing.

Figure
------

The table below gives both DAC settings on the extracted core at 27 C and
1.8 V. Sigma is the sample sigma of gain_db over the ten mismatch samples of
the mix bench at tt, code 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - XMT at 200 units
     - XMT at 180 units
   * - Gain at codes 0 and 15, tt (code_sweep)
     - 7.65 and 10.86 dB
     - 8.39 and 11.32 dB
   * - Largest and smallest step, tt (code_sweep)
     - 0.331 and 0.133 dB
     - 0.308 and 0.116 dB
   * - Code 0, highest crossing (trim_range)
     - 7.63 dB (ff, high R)
     - 8.40 dB (ss, high R)
   * - Code 15, lowest crossing (trim_range)
     - 10.07 dB (ff, low R)
     - 10.44 dB (ff, low R)
   * - Picked code, tt / ss_hot / ff_cold (trim)
     - 7 / 6 / 11
     - 4 / 3 / 7
   * - Steps next to the picked codes, tt (code_sweep)
     - 0.20 to 0.22 dB (tt pick)
     - 0.23 to 0.26 dB (tt and ss picks), 0.19 to 0.20 dB (ff pick)
   * - Room for sigma at the ends
     - 0.42 dB at code 15 (limits sigma to 0.11 dB)
     - 0.79 dB at code 15 and 0.95 dB at code 0 (sigma up to 0.197 dB)

With a sample sigma of 0.19 dB at code 5, the range now covers four sigma at
every crossing with 0.03 dB to spare at code 15. The steps next to the picked
codes are 0.19 to 0.26 dB against the target of 0.2 dB.

Analysis
--------

The DAC is a binary-weighted mirror, so its current is linear in the code,
and the gain is concave in I0. A step in dB therefore falls as 1/(base +
code) and with the slope of the gain against I0, from 0.31 dB at code 0 to
0.12 dB at code 15. Steps even in dB would need weights that grow with the
code, which a binary-weighted mirror cannot give. The crossings spread by
0.45 dB at code 0 but by 1.30 dB at code 15, because the resistor corners
change R_L and R_in, and the range must cover that spread plus four sigma
on each side. From the same fit, steps of at most 0.2 dB next to every
picked code need a sample sigma of about 0.10 dB; at 0.15 dB the best base
and unit give 0.23 dB, and at the measured 0.19 dB about 0.27 dB. The step
target therefore waits for a further cut of the gain's spread at a fixed
code, whose largest terms are recorded in the design notes.

On main after this attempt
--------------------------

XMQR was then widened to five times a half copy of the quad, which lowered
the gain at every code by about 0.1 dB and moved the picks one code up. XMT
went to 176 units to centre the range again. The sign-off run of commit
c3d1c6f (``signoff run signoff/anamix.toml``, extracted core) gives 8.47 dB
at code 0 and 11.37 dB at code 15 at tt, steps of 0.305 to 0.114 dB, a trim
range margin of 0.98 dB (code 0 at 8.50 dB with ss and high resistors, code
15 at 10.48 dB with ff and low resistors), picks of code 4 at tt, 3 at
ss_hot and 7 at ff_cold, and steps of 0.18 to 0.26 dB next to them. The gain
at code 5 spreads by 0.18 dB over the ten samples of that run, so the range
covers four sigma with 0.12 dB to spare at code 15.
