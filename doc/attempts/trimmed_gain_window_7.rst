.. ===========================================================================
.. trimmed_gain_window_7.rst: commutation split and a faster LO edge
.. ===========================================================================

Attempt 7 at the trimmed gain window
====================================

1 Measurement before the change
-------------------------------

The sixth attempt found the temperature term over its share at all four of
the window's cases, and commutation most of it. Before anything was changed,
the LO drive was set to the 600 mV peak to peak differential of the
specification at the pins (the benches had given 492 mV), and the
commutation term was measured with the new commutation_split bench::

   make commutation-split

This runs ``signoff sim signoff/anamix.toml commutation_split`` at ff_cold
and ss_hot and ``signoff sim signoff/crossings.toml commutation_split`` at
ff_lv_hot_hr, with the core extracted and the other blocks as schematics.
The bench trims at 27 C and 1.8 V as the tester does and runs the picked
code at 1.8 V and -20, 27 and 85 C. At each temperature it runs three LO
swings, set by the LO tail XM3 at 0.9, 1.0 and 1.1 times its width, and one
run with the RF and the LO at about a fifth of their frequencies (LO
500 MHz, RF 550 MHz, IF unchanged at 50 MHz, the LO trapezoids stretched
4.8 times, edges and all). Each run is split into the gain terms of the
drift_split bench. The swing is the LO fundamental at the quad gates (peak,
differential) and the slope is the mean magnitude of d(LOP_I - LON_I)/dt at its
zero crossings over the capture.

The first table gives the figures on the cells before this attempt (commit
f7fe4e0), at each case's picked code. Gains are in dB, swings in mV and
slopes in V/ns. The sensitivity is the least-squares slope of the gain
against the swing, in dB per per cent of swing.

.. list-table::
   :header-rows: 1

   * - Case, code
     - T (C)
     - Swing at 0.9 / 1.0 / 1.1
     - Gain at 0.9 / 1.0 / 1.1
     - Slope
     - Sensitivity
     - Commutation, full / fifth
     - Slope at a fifth
   * - ff_cold, 6
     - -20
     - 372 / 413 / 453
     - 10.394 / 10.448 / 10.468
     - 12.88
     - 0.0038
     - 0.922 / 0.992
     - 4.87
   * -
     - 27
     - 382 / 422 / 461
     - 10.079 / 10.188 / 10.242
     - 12.76
     - 0.0086
     - 0.897 / 0.985
     - 4.53
   * -
     - 85
     - 386 / 424 / 460
     - 9.464 / 9.653 / 9.761
     - 11.85
     - 0.0172
     - 0.851 / 0.965
     - 4.10
   * - ss_hot, 3
     - -20
     - 373 / 414 / 455
     - 9.118 / 9.193 / 9.242
     - 10.81
     - 0.0063
     - 0.952 / 0.991
     - 4.62
   * -
     - 27
     - 383 / 425 / 465
     - 8.977 / 9.068 / 9.125
     - 10.96
     - 0.0076
     - 0.936 / 0.989
     - 4.55
   * -
     - 85
     - 393 / 434 / 474
     - 8.594 / 8.706 / 8.766
     - 9.90
     - 0.0092
     - 0.907 / 0.985
     - 4.45
   * - ff_lv_hot_hr, 3
     - -20
     - 363 / 403 / 443
     - 9.321 / 9.394 / 9.437
     - 10.21
     - 0.0059
     - 0.916 / 0.992
     - 5.04
   * -
     - 27
     - 373 / 414 / 453
     - 8.999 / 9.116 / 9.186
     - 10.47
     - 0.0097
     - 0.891 / 0.988
     - 4.76
   * -
     - 85
     - 380 / 419 / 456
     - 8.382 / 8.552 / 8.652
     - 9.26
     - 0.0149
     - 0.845 / 0.979
     - 4.37

The drift split against 27 C at full frequency and at a fifth of it is given
below, in dB, from the same runs.

.. list-table::
   :header-rows: 1

   * - Case, T
     - Gain, full / fifth
     - Gin, full / fifth
     - Tail, full / fifth
     - Commutation, full / fifth
     - R_L
     - Swing, full / fifth
   * - ff_cold, -20 C
     - +0.260 / +0.104
     - +0.144 / +0.148
     - +0.017 / +0.021
     - +0.235 / +0.066
     - -0.138
     - -2.2 / -2.7 %
   * - ff_cold, 85 C
     - -0.534 / -0.293
     - -0.259 / -0.289
     - -0.051 / -0.029
     - -0.459 / -0.177
     - +0.215
     - +0.4 / +0.9 %
   * - ss_hot, -20 C
     - +0.124 / -0.019
     - +0.117 / +0.109
     - -0.023 / +0.009
     - +0.152 / +0.017
     - -0.140
     - -2.5 / -3.2 %
   * - ss_hot, 85 C
     - -0.362 / -0.071
     - -0.207 / -0.241
     - -0.090 / -0.025
     - -0.270 / -0.034
     - +0.217
     - +2.2 / +3.3 %
   * - ff_lv_hot_hr, -20 C
     - +0.278 / +0.061
     - +0.142 / +0.143
     - +0.011 / +0.021
     - +0.247 / +0.035
     - -0.140
     - -2.5 / -3.3 %
   * - ff_lv_hot_hr, 85 C
     - -0.563 / -0.194
     - -0.246 / -0.294
     - -0.065 / -0.029
     - -0.459 / -0.085
     - +0.217
     - +1.2 / +2.2 %

Three findings follow.

* At a fifth of the frequency the commutation term is 0.97 to 0.99 and
  drifts a fifth to a third as much as at full frequency (-0.03 to -0.18 dB
  hot against -0.27 to -0.46 dB). Gin, R_L and A_if drift the same at both
  frequencies. Most of the commutation term and its drift therefore depend on
  the LO period, not on the quad's overdrive alone.
* At full frequency the slope at the crossing falls 7 to 12 % from 27 to
  85 C while the swing rises 0.4 to 2.2 %. The LO buffer's edge is RC-limited
  (242 ohm against the gate load) and slows hot as the loads rise with
  temperature. In LO phase the edge at a fifth of the frequency is 1.7
  times steeper than at full frequency, which shortens the time both
  switches conduct by the same factor.
* The gain's sensitivity to the tail, which moves the swing and the slope
  together, rises from 0.004 to 0.006 dB/% at -20 C to 0.009 to 0.017 dB/%
  at 85 C. A swing law acts where the sensitivity is largest, hot, and
  gives back little cold.

The split points first to the edge. A faster edge at the same swing shortens
the crossing at every temperature and removes the buffer's own slowing, with
no added capacitance on the tails or the IF nodes, while a wider quad adds
junction capacitance at both and the split gives no sign that the quad's
overdrive is the larger share. The wider quad was not built.

2 Change
--------

The LO buffer's loads are eight units of the reference resistor in
parallel (121 ohm) instead of four (242 ohm). The tail XM3 is 30 times XMTD
(3.3 mA) instead of 18 times (2.0 mA), which keeps the gate swing (418 mV at
tt against 422 mV), and the pair XM1 and XM2 is 120/0.15 um instead of
60/0.15 um, so that it switches fully at the higher current. The larger
input capacitance takes more of the LO source's EMF, so the drive is 222 mV
a side for 598 mV peak to peak at the pins at tt. The netlist change is kept
beside this record as trimmed_gain_window_7.patch.

The swing reference, its loop and the coupling to the quad gates are
unchanged. The supply current at code 15 rises from 7.34 to 8.69 mA at tt
(mix bench), and the LO tail keeps 103 mV of margin at ss_hot, 1.62 V, 85 C
(row lo_headroom_tail).

3 Measurement after the change
------------------------------

The same runs on the cells with the change (commit 4828ca9) give the table
below. The slope at ss_hv_cold_lr comes from ``signoff sim
signoff/crossings.toml commutation_split --corner ss_hv_cold_lr`` on the
same cells.

.. list-table::
   :header-rows: 1

   * - Case, code
     - T (C)
     - Swing at 0.9 / 1.0 / 1.1
     - Gain at 0.9 / 1.0 / 1.1
     - Slope
     - Sensitivity
     - Commutation, full / fifth
   * - ff_cold, 5
     - -20
     - 357 / 395 / 434
     - 10.433 / 10.495 / 10.521
     - 14.65
     - 0.0045
     - 0.921 / 0.987
   * -
     - 27
     - 368 / 407 / 445
     - 10.141 / 10.259 / 10.318
     - 14.28
     - 0.0094
     - 0.902 / 0.975
   * -
     - 85
     - 377 / 414 / 450
     - 9.563 / 9.768 / 9.887
     - 13.66
     - 0.0185
     - 0.864 / 0.947
   * - ss_hot, 3
     - -20
     - 375 / 416 / 457
     - 9.148 / 9.196 / 9.229
     - 14.13
     - 0.0042
     - 0.931 / 0.990
   * -
     - 27
     - 388 / 429 / 470
     - 9.068 / 9.127 / 9.162
     - 14.23
     - 0.0049
     - 0.923 / 0.987
   * -
     - 85
     - 401 / 443 / 483
     - 8.770 / 8.851 / 8.892
     - 13.97
     - 0.0066
     - 0.905 / 0.980
   * - ff_lv_hot_hr, 2
     - -20
     - 367 / 407 / 447
     - 9.243 / 9.290 / 9.317
     - 14.21
     - 0.0038
     - 0.905 / 0.990
   * -
     - 27
     - 380 / 420 / 460
     - 8.999 / 9.078 / 9.122
     - 14.36
     - 0.0065
     - 0.890 / 0.984
   * -
     - 85
     - 391 / 430 / 469
     - 8.495 / 8.629 / 8.704
     - 14.08
     - 0.0116
     - 0.860 / 0.970

The slope rises 12 to 52 % and now falls at most 4.3 % from 27 to 85 C. The
commutation term's drift at full frequency fell from +0.235 / -0.459 to
+0.183 / -0.374 dB at ff_cold, from +0.152 / -0.270 to +0.082 / -0.168 dB at
ss_hot, and from +0.247 / -0.459 to +0.148 / -0.299 dB at ff_lv_hot_hr
(-20 C / 85 C). At a fifth of the frequency the ff_cold drift grew (+0.109 /
-0.251 dB), because the stretched source edges now limit the pair there.

4 The window's budget
---------------------

The table below is the window's budget of the architecture, section 14,
measured at its four cases on the cells with the change::

   make drift-split

This is the drift_split bench at tt, ss_hot and ff_cold and at
ss_hv_cold_lr and ff_lv_hot_hr (crossings configuration), commit 4828ca9,
with the core extracted. Supply is the gain at the case's own supply against
1.8 V at its temperature, and Temperature is the gain at 1.8 V and its
temperature against 27 C. The share of the fourth version's budget is in
parentheses. The commutation term, the swing and the slope are those of the
case's temperature against 27 C, at 1.8 V.

.. list-table::
   :header-rows: 1

   * - Case (run)
     - Code
     - Trim error
     - Half step
     - Supply
     - Temperature
     - Sum
     - Commutation
     - Swing
     - Slope (V/ns)
   * - ss, low R, 1.98 V, -20 C (ss_hv_cold_lr)
     - 5
     - +0.52 (+0.52)
     - +0.09 (+0.02)
     - +0.06 (+0.08)
     - +0.09 (+0.10)
     - 10.25, met
     - +0.10 dB
     - -2.7 %
     - 13.73 against 13.76
   * - ff, low R, 1.98 V, -20 C (ff_cold)
     - 5
     - +0.74 (+0.74)
     - +0.02 (+0.01)
     - +0.10 (+0.10)
     - +0.24 (+0.10)
     - 10.60, missed
     - +0.18 dB
     - -2.9 %
     - 14.65 against 14.28
   * - ss, high R, 1.62 V, 85 C (ss_hot)
     - 3
     - -0.52 (-0.53)
     - +0.15 (-0.03)
     - -0.09 (-0.10)
     - -0.28 (-0.25)
     - 8.76, met
     - -0.17 dB
     - +3.1 %
     - 13.97 against 14.23
   * - ff, high R, 1.62 V, 85 C (ff_lv_hot_hr)
     - 2
     - -0.32 (-0.35)
     - -0.11 (+0.06)
     - -0.14 (-0.10)
     - -0.45 (-0.25)
     - 8.49, missed
     - -0.30 dB
     - +2.4 %
     - 14.08 against 14.36

Against the sixth attempt the sums moved from 10.24, 10.66, 8.45 and 8.42 dB
to 10.25, 10.60, 8.76 and 8.49 dB. The temperature term fell at every case
(from +0.13, +0.30, -0.39 and -0.64 dB), and the LO level correction and the
edge together raised the picked gains, so that three of the four cases pick a
lower code.

The trimmed window at the row's corners, from the same runs (gains at
1.62 V -20 C / 1.62 V 85 C / 1.98 V -20 C / 1.98 V 85 C / 1.8 V 27 C), is
given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gains (dB)
     - Window
   * - tt
     - 3
     - 9.66 / 9.21 / 9.80 / 9.42 / 9.63
     - 9.21 to 9.80 dB, met
   * - ss_hot
     - 3
     - 9.13 / 8.76 / 9.25 / 8.93 / 9.13
     - 8.76 to 9.25 dB, met
   * - ff_cold
     - 5
     - 10.40 / 9.63 / 10.60 / 9.91 / 10.26
     - 9.63 to 10.60 dB, missed

crossing_gain, from ``signoff sim signoff/crossings.toml trim`` at the six
crossings on the same cells, is 8.49 dB at ff_lv_hot_hr (missed) and 9.63,
10.25, 10.11, 8.78 and 9.91 dB at ff_lv_hot_lr, ss_hv_cold_lr, ss_lv_cold_lr,
ff_hv_hot_hr and ff_hv_hot_lr (8.42 dB at worst in the sixth attempt). The
same run gives the quad at least 107.9 mV of margin at every crossing
(72.6 mV before, at ff_hv_hot_lr) and M5 at least 75.1 mV (56.4 mV before,
at ss_lv_cold_lr).

5 Analysis
----------

*High side, ff with low resistors at 1.98 V and -20 C.* The case sums to
10.60 dB, 0.10 dB over the row. The trim error (+0.74 dB) is inherent to
the specified test, the half step and supply are at their shares, and the
temperature term is +0.24 dB against +0.10 dB, over by 0.14 dB. Its parts
are commutation +0.18 dB, Gin +0.14 dB and Tail +0.03 dB, less R_L 0.14 dB.
The gain's sensitivity to swing there is 0.0045 dB/% at -20 C, so a swing
law would need about 31 % less swing cold to give back 0.14 dB, and the
second lever must give back at least 0.10 dB at this case.

*Low side, ff with high resistors at 1.62 V and 85 C.* The case sums to
8.49 dB, 0.01 dB under the row. The temperature term is -0.45 dB against
-0.25 dB, over by 0.20 dB (commutation -0.30 dB, Gin -0.24 dB, Tail
-0.11 dB, against R_L +0.22 dB), supply is -0.14 dB against -0.10 dB (Tail
-0.08 dB of it), and the pick falls 0.11 dB under the target, where the
sixth attempt's pick fell 0.06 dB over it. At 0.0116 dB/% at 85 C, a swing
law that adds 17 % of swing hot gives back the 0.20 dB, and the second lever
must give back at least 0.02 dB here and 0.20 dB for the share.

*The other cases.* ss with low resistors at 1.98 V and -20 C meets the row
with 0.25 dB to spare and ss_hot with 0.26 dB. At ss_hot the temperature
term (-0.28 dB) is 0.03 dB over its share and the pick's +0.15 dB covers
it.

*What the second lever must give back.* The high side needs the gain at
-20 C lower by at least 0.10 dB at ff with low resistors, and the low side
the gain at 85 C higher by at least 0.02 dB at ff with high resistors, 0.20
dB to meet the shares. The measured sensitivities, not the square law, set
the swing law's slope: about -31 % of swing at -20 C and +17 % at 85 C
against 27 C at ff. A swing that large raises the on gate's peak by about
35 mV hot, while the quad keeps 107.9 mV at worst, so the quad gate replica comes
with the law. The Tail term's supply share (-0.08 dB at ff_lv_hot_hr) is
the next largest and is split again with the law in place.

The row stays on signoff/pending with its best figure.
