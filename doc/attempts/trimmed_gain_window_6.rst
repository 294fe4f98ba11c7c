.. ===========================================================================
.. trimmed_gain_window_6.rst: drift split by term, supply and law changes
.. ===========================================================================

Attempt 6 at the trimmed gain window
====================================

Change
------

The attempt starts from the drawn low-threshold stage. It changes three
things, all in the schematic blocks. The netlist change is kept beside this
record as trimmed_gain_window_6.patch.

* The reference current at PREF gained 5 % from 1.62 to 1.98 V through the
  drain of XMNP, and the LO swing and the follower current followed it.
  XMNP now has a cascode XMNPC with its gate at NCAS. NCAS needs PREF's
  current, so four long PMOS devices in series (XMSN0 to XMSN3, about 0.3 uA)
  keep it off zero at power-up. The NB_LO diode XMNL and its copy XMR0 in
  lo_buffer are 32/2 um instead of 8/0.5 um, and the follower sinks and
  their diode XMNI are at a length of 1 um instead of 0.5 um.
* The constant-gm pair XMR1 and XMR2 is six times wider (768/0.3 and
  3072/0.3 um) at the same XRR, so it runs near weak inversion and its
  current rises faster with temperature. XMT goes from 176 to 161 units to
  keep I0 at each code.
* The new drift_split bench splits the gain into the terms of the gain
  equation of the architecture, section 4.

The LO swing was not made to rise with temperature, and the quad gate
replica was not built (see the analysis).

Runs
----

::

   make drift-split

This runs ``signoff sim signoff/anamix.toml drift_split`` at tt, ss_hot and
ff_cold and ``signoff sim signoff/crossings.toml drift_split`` at
ss_hv_cold_lr and ff_lv_hot_hr, with the core extracted and the other
blocks as schematics, and writes doc/drift_split.csv. The bench trims at
27 C and 1.8 V as the tester does. At the picked code it then runs every
pair of 1.62, 1.8 and 1.98 V and -20, 27 and 85 C. Gin is 1/R_in from the
pin voltage and the source current, Tail the RF current in the quad's
sources over the pin current, R_L the operating point of one load, A_if the
pins over the core's IF nodes, and Commutation the rest. The terms add up
to the gain in dB. The crossing gains are from ``signoff sim
signoff/crossings.toml trim`` at all six crossings.

Figure
------

The table below is the window's budget of the architecture, section 13,
filled in as measured. Each case is trimmed at its own transistor and
resistor corner, and the terms are taken at its own supply and
temperature. Supply is the gain there against 1.8 V at the same
temperature, and Temperature is the gain at 1.8 V against 27 C. The budget's
share is given in parentheses.

.. list-table::
   :header-rows: 1

   * - Case (run)
     - Code
     - Trim error (dB)
     - Half step (dB)
     - Supply (dB)
     - Temperature (dB)
     - Sum (dB)
   * - ss, low R, 1.98 V, -20 C (ss_hv_cold_lr)
     - 6
     - +0.52 (+0.65)
     - +0.02 (+0.10)
     - +0.07 (+0.10)
     - +0.13 (+0.05)
     - 10.24, met
   * - ff, low R, 1.98 V, -20 C (ff_cold)
     - 7
     - +0.74 (+0.45)
     - +0.01 (+0.10)
     - +0.11 (+0.10)
     - +0.30 (+0.05)
     - 10.66, missed
   * - ss, high R, 1.62 V, 85 C (ss_hot)
     - 3
     - -0.53 (-0.39)
     - -0.03 (-0.10)
     - -0.10 (-0.10)
     - -0.39 (-0.30)
     - 8.45, missed
   * - ff, high R, 1.62 V, 85 C (ff_lv_hot_hr)
     - 4
     - -0.35 (-0.43)
     - +0.06 (-0.10)
     - -0.16 (-0.10)
     - -0.64 (-0.30)
     - 8.42, missed

The temperature term splits as follows at each case, in dB.

.. list-table::
   :header-rows: 1

   * - Case
     - Gin
     - Tail
     - Commutation
     - R_L
     - A_if
     - I0
   * - ss_hv_cold_lr, -20 C
     - +0.12
     - -0.01
     - +0.18
     - -0.14
     - -0.02
     - -12.9 %
   * - ff_cold, -20 C
     - +0.15
     - 0.00
     - +0.31
     - -0.14
     - -0.02
     - -11.5 %
   * - ss_hot, 85 C
     - -0.21
     - -0.06
     - -0.34
     - +0.22
     - 0.00
     - +15.2 %
   * - ff_lv_hot_hr, 85 C
     - -0.25
     - -0.02
     - -0.59
     - +0.22
     - +0.01
     - +13.3 %

The trimmed window at the row's corners, from the same runs (gains at
1.62 V -20 C / 1.62 V 85 C / 1.98 V -20 C / 1.98 V 85 C / 1.8 V 27 C):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gains (dB)
     - Window
   * - tt
     - 4
     - 9.66 / 9.03 / 9.83 / 9.25 / 9.57
     - 9.03 to 9.83 dB, met
   * - ss_hot
     - 3
     - 9.01 / 8.45 / 9.15 / 8.64 / 8.94
     - 8.45 to 9.15 dB, missed
   * - ff_cold
     - 7
     - 10.44 / 9.43 / 10.66 / 9.75 / 10.25
     - 9.43 to 10.66 dB, missed

crossing_gain, with the same trim, is 8.42 dB at ff_lv_hot_hr (missed) and
9.43, 10.24, 10.07, 8.74 and 9.75 dB at ff_lv_hot_lr, ss_hv_cold_lr,
ss_lv_cold_lr, ff_hv_hot_hr and ff_hv_hot_lr. Against the drawn stage before
this attempt (same benches), the window moved from 8.31 to 9.28 dB to 8.45
to 9.15 dB at ss_hot and from 9.36 to 10.78 dB to 9.43 to 10.66 dB at
ff_cold, and the worst crossing from 8.29 to 8.42 dB.

Analysis
--------

*Supply.* At tt the gain rose 0.20, 0.23 and 0.27 dB from 1.62 to 1.98 V
at -20, 27 and 85 C before the change, and rises 0.16, 0.19 and 0.23 dB
now (0.22 and 0.32 dB at ff, low R, -20 and 85 C). The LO swing's share fell
with the reference current's: the swing rose 3.5 to 3.7 % and now rises 1.8
to 2.3 %, and A_if's share fell from 0.05 to 0.035 dB. I0 stays within
0.5 %. The largest term is now Tail, +0.07 to +0.12 dB over the supply
range. A scratch copy of the tt runs at 85 C with the quad gate level and
XMQR's gate held at 1.62 V while VDD went to 1.98 V took only a quarter of
the Tail term and raised the commutation term instead, so the rise does not
come from the tails following VDD alone. Its cause was not found. At the
four cases the supply term is -0.16 to +0.11 dB against a share of
0.10 dB.

*Temperature.* I0 at the picked code rises 0.25 %/K from -20 to 85 C at tt
(0.22 %/K before), and the trimmed gain at tt moves +0.18 dB at -20 C and
-0.43 dB at 85 C (+0.30 and -0.50 dB before), against +0.05 and -0.30 dB in
the budget. Commutation is the largest term at every case, +0.18 to +0.31 dB
cold and -0.34 to -0.59 dB hot. Gin loses 0.21 to 0.25 dB hot although I0
rises 13 to 15 %, and R_L gives back 0.22 dB. With the swing held, the
quad's overdrive at I0/2 grows with temperature (more current, less
mobility), and the pairs conduct together for a longer part of the period.
Two scratch runs at ff, high R, 1.8 V, code 4 tested the remedies:

* With the quad gate level and XMQR's gate 100 mV under VDD, the gain fell
  0.60 dB from 27 to 85 C instead of 0.64 dB, so the quad is not losing the
  gain in triode.
* With the LO tail 10 % wider (swing +8.6 %), the gain rose 0.08 dB at 27 C
  and 0.13 dB at 85 C, about 0.016 dB for each per cent of swing when hot.

Holding the temperature share at ff with high resistors would need the
swing about 20 % higher at 85 C than at 27 C, and a similar fall at -20 C
for ff with low resistors. The swing reference of lo_buffer (a Vgs plus a
Widlar difference over load units) gives at most about +3 % at 85 C, with
the Vgs share removed (XRA at 70 units, operating point of lo_buffer at tt).
A swing 20 % larger when hot also takes about 40 mV from the quad at ff,
85 C, where it has 72.6 mV against the 50 mV of crossing_margin_quad, so it
needs the quad gate replica of the architecture, section 13.

*Trim error.* The IF-only reading misses the port gain by +0.74 dB at ff
with low resistors and -0.53 dB at ss with high resistors, 0.29 and 0.14 dB
over their shares. At a trimmed gain R_in follows R_L (Gin = 1/R_in of the
matched stage), and the reading carries R_in/(R_in + 50 ohm): R_in is
34.7 ohm at ff_cold, code 7, and 47.0 ohm at ss_hot, code 3, against
41.3 ohm at tt, code 4. A reading that did not depend on R_in would need R_in to stay
at its tt value at each code, so that the whole resistor corner of R_L
(about +-14 %, +-1.3 dB) reached the DAC, which 15 steps of at most 0.2 dB
cannot span with the transistor corners and four sigma of the mismatch.

*Which term fails.* Temperature exceeds its share at all four cases, by
0.08, 0.25, 0.09 and 0.34 dB. The trim error exceeds its share at ff with
low resistors and ss with high resistors, and supply by up to 0.06 dB at ff
with high resistors. The half steps are inside their shares by 0.07 to
0.16 dB. With the temperature term at its share and the other terms as
measured, every case would close (10.41, 8.54 and 8.75 dB at the three cases
now missed). The row is therefore not shown to be out of reach. The change
that the analysis points to is an LO swing that follows the quad's
overdrive over temperature, with the quad gate replica holding the quad's
margin, neither of which is built.
