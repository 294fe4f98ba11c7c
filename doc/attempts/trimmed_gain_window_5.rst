.. ===========================================================================
.. trimmed_gain_window_5.rst: the whole second version, core extracted
.. ===========================================================================

Attempt 5 at trimmed_gain_window
================================

Change
------

This attempt makes all three changes of the second version (architecture,
section 6) at once, with the core drawn and extracted:

* lo_buffer holds the LO swing at the quad gates: its tail is set by a Vgs
  plus a scaled Vgs difference over the load's own res_high_po units.
* trim_bias makes the DAC current from a constant-gm reference, whose gm
  follows 1/R of res_high_po, so 1/gm of M5 and M6 tracks R_L over
  temperature and resistor corner. The DAC has a base of 21 units and binary
  fingers of 1, 2, 4 and 8 units, all mirrors of one current.
* VB is regulated by a loop that senses a copy of the replica current and
  drives a PMOS pass device, and the VC replica sits under a copy of the on
  quad device.

The core (rf_input, switching_quad, RL1, RL2, the VB and VC capacitors) is
simulated from its C-only extraction; the other blocks are schematic.

Runs
----

``signoff sim signoff/anamix.toml trim_window --corner tt,ss_hot,ss_cold,ff_cold``
(extracted core). Window gains at 1.62 V -20 C / 1.62 V 85 C / 1.98 V -20 C /
1.98 V 85 C / 1.8 V 27 C are given in dB in the table below, with the picked
code and the trim's port error (IF-only estimate against the true port gain
at 27 C and 1.8 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gains (dB)
     - Port error (dB)
   * - tt
     - 4
     - 9.67 / 8.74 / 9.93 / 8.85 / 9.47
     - 0.05
   * - ss_hot (ss, high resistors)
     - 2
     - 9.13 / 8.31 / 9.44 / 8.36 / 9.06
     - 0.39
   * - ff_cold (ff, low resistors)
     - 10
     - 10.49 / 8.51 / 11.18 / 9.13 / 10.08
     - 0.59

The row is judged at tt, ss_hot and ff_cold; ss_cold repeats ss_hot, since
the bench sets supply and temperature itself.

Result
------

The window is met at tt (8.74 to 9.93 dB) and missed at ss_hot (8.31 dB at
1.62 V and 85 C) and at ff_cold (8.51 to 11.18 dB, a spread of 2.67 dB
against a 2 dB window). Against attempt 4, ff_cold now trims inside the range
(code 10), and the spread at ss_hot fell from 1.18 to 1.12 dB; against the
first landing (8.02 to 11.61 dB at ff_cold) the ff spread fell by 0.9 dB.

Analysis
--------

A copy of the mix deck, run as a command bench at tt, code 4 and 1.8 V with
the IF nodes inside the macro saved (not kept in the project), split the
gain at -20 and 85 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - -20 C
     - 85 C
   * - Port gain (dB)
     - 9.83
     - 8.83
   * - Core gain, IFP_I - IFN_I over the RF pin (dB)
     - 10.54
     - 9.50
   * - IF buffer (dB)
     - -0.72
     - -0.67
   * - I0 (mA)
     - 0.828
     - 1.019
   * - Real part of Z_in (ohm)
     - 41.1
     - 43.8
   * - LO swing at the quad gates (mV)
     - 397
     - 397
   * - R_L, operating point of one load (ohm)
     - 329.2
     - 343.0
   * - Core gain over (2/pi) R_L/R_in (dB)
     - -3.60
     - -4.46

The constant-gm reference does what it was built for: I0 rises 23 %, 1/gm of
M5 and M6 follows res_high_po, and R_L/R_in loses only 0.18 dB, from the
generic poly of R1 and R2 (+9.9 % over the range, against +4.2 % for
res_high_po). The LO swing is held, and the IF buffer is flat. The remaining
0.86 dB is the commutation and tail factor: with the swing fixed, the quad's
overdrive at I0/2 grows with temperature, the pairs conduct together for a
longer part of the LO period, and more of the RF current is lost in the tail
capacitance. At ff with low resistors, the quad margin falls from 168 to
38 mV from -20 to 85 C at 1.62 V (I0 from 1.16 to 1.42 mA), and the gain falls
2.0 dB.

The trim's port error (0.39 and 0.59 dB at the resistor corners) comes from
R_in, which follows the resistor corner through both R1 and 1/gm, so an
IF-only reading at a calibrated source level cannot see it. With that error,
the half-window left for drift over supply and temperature is 0.4 to 0.6 dB,
where the circuit drifts 1.1 dB at tt and ss and 2.7 dB at ff with low
resistors.

Compensating the commutation loss with I0 would need I0 to rise about
+0.37 %/K (attempt 4 reached +0.40 %/K and closed tt to 0.33 dB, but with a
resistor-corner dependence that broke the trim range), while keeping the
1/R dependence of the constant-gm reference. The side run below shows that the
reference's slope does not steepen with its inversion level: XMR1 and XMR2
at L = 1 um (w 12 and 48 um) gave I0 of 1.031 and 1.240 mA at -20 and 85 C at
tt, code 4 (+0.19 %/K, against +0.20 %/K at L = 0.15 um), and a gain that fell
1.30 dB. Such a law needs a current of the form (V_ptat - V_flat)/R, with a
voltage flat over temperature and corner, which trim_bias does not have, or
a commutation loss that does not grow with temperature (a larger LO swing,
which the quad margin at ff, 85 C cannot take at a gate bias of VDD). At
1.62 V the headroom of the stack is shared between M5 and the quad: their
margins sum to VDD - I0 (R_L + R1 + R2) - Vgs6 - Vdsat5 - Vdsat_q whatever
the quad gate level, 93 mV at ff, low resistors, 85 C, code 10.

Later run
---------

The sense mirror of the VB loop was then cascoded so that the regulation
holds within 1 % at every corner (design notes, section 11). The same
architecture then gave, in ``signoff run signoff/anamix.toml`` (extracted
core): tt, code 4: 9.61 / 8.77 / 9.89 / 8.98 / 9.46 dB; ss_hot, code 2:
9.06 / 8.36 / 9.39 / 8.60 / 9.06 dB; ff_cold, code 10: 10.44 / 8.51 / 11.15 /
9.16 / 10.07 dB. The row stays missed at ss_hot and ff_cold.
