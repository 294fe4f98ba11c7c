.. ===========================================================================
.. design_review.rst: findings of the plan reviews and their coverage
.. ===========================================================================

===========================
anamix Design Review Record
===========================

1 Findings
==========

The plan was reviewed twice before design work, and its second, third and
fourth versions once each, by reviewers who had only the requirements and the
plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix, and the test or run
that covers it. Severity is *binding* where a binding row of the specification
fails, *stretch* where only a stretch row fails, *own* where only a row of the
project's own fails, *check* where a requirement of the specification's check
fails that has no row (LVS, the CI time), and *margin* where no row fails but
a margin used by other findings is lost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A trim that refers the IF to the source EMF and not to the RF pin reads
       20 log(2 R_in/(R_in + 50)) off the port gain, up to 0.8 dB for R_in of
       42 to 62 ohm.
     - binding
     - Superseded by R2-2. The trim reads the IF alone, as the production
       tester does, and refers it to the port with a characterised port
       factor for each code.
     - ``tests/test_trim.py`` (40 and 62 ohm ports pick codes 11 and 3, a
       matched port code 7); the trim bench prints both readings.
   * - DR2
     - The DAC range gave +1.2 to +1.5 dB, not the +1.6 dB that slow
       transistors with low resistors need, and its first steps exceeded
       0.3 dB.
     - binding
     - r of about 30 ohm, I0 from 0.565 to 1.27 mA in 47 uA steps, and an
       out-of-range flag at code 0 or 15.
     - rows trim_step, trim_monotonic and trim_range (codes 0 and 15 at
       every transistor and resistor crossing); ``tests/test_trim.py``
       (out-of-range at both ends).
   * - DR3
     - The tail and mirror poles were missing from the gain budget, about
       0.9 dB short at the middle code.
     - binding
     - Both poles are in the budget. M5 to M7 sit in moderate inversion and
       the followers are body-tied.
     - mix bench, gain_db at code 5 and tt.
   * - DR4
     - M7 alone copies M6 10 to 75 % high, which leaks LO into the IF and
       makes the gain follow VDD.
     - binding
     - Cascode M8 over M7, with VC from a replica that holds M7's drain at
       M6's level.
     - rows branch_balance and i0_supply (trim bench, picked code, every
       corner, I0 at 1.62 and 1.98 V); row crossing_branch_balance at the
       crossings.
   * - DR5
     - Gain drifted about 0.8 dB over -20 to 85 C at a fixed I0.
     - binding
     - A branch of trim_bias whose current rises with temperature.
     - trim_window bench (gain at -20 and 85 C); the trim bench prints I0
       at the picked code.
   * - DR6
     - A body-tied quad on a DC-coupled LO put the quad into triode at ss_hot.
     - margin
     - Replaced after simulation (see the design notes): the quad gates are
       AC-coupled and held at VDD, and each quad pair is body-tied to its tail.
     - rows headroom_m5, headroom_m8, headroom_quad and headroom_vb_source
       (trim bench, picked code); the mix bench prints the same margins.
   * - DR7
     - A trapezoid that starts at its low level charges the LO coupling
       capacitors to a 300 mV offset.
     - binding
     - The LO trapezoid starts at its mean, and the coupling time constant
       is under 2 ns.
     - rows lo_offset and settling (mix bench, two successive IF
       periods).
   * - DR8
     - In .ac and .noise the LO coupling capacitors are open, so the quad is
       balanced and the conversion gain is zero.
     - stretch
     - The small-signal decks hold the quad gates at VDD plus and minus
       0.2 V through 50 ohm. A DC level on the LO pins alone cannot reach
       them, because the quad gates are AC-coupled inside lo_buffer.
     - s11 and noise benches print lo_held_v and the held gain, which has
       opposite signs in the two states.
   * - R2-1
     - A temperature branch built as a fixed IREF multiple less Vgs/Rs moves
       I0 by +0.25 and -0.35 mA at the crossed transistor and resistor
       corners, beyond the trim range.
     - binding
     - The rising current is taken from a Vgs difference, so Vth cancels.
     - row trim_range (trim_range bench at ss and ff with high and low
       resistors).
   * - R2-2
     - The production tester reads only the IF amplitude, but the trim
       benches also read the RF pin, so they predict a better window than
       production reaches.
     - binding
     - The trim procedure and every trim bench pick the code from the IF
       amplitude alone at a calibrated source level, with a characterised
       port factor for each code. The remaining error (0.5 to 0.6 dB at the
       resistor corners) is part of the window budget.
     - row trim_port_error (estimate against the true port gain);
       ``tests/test_trim.py``.
   * - R3-1
     - The second version's window budget summed to 10.54 dB at ss with low
       resistors, 1.98 V and -20 C: 0.61 dB of trim error, 0.15 dB of half
       a step, 0.13 dB of non-Gin supply drift and 0.15 dB of Gin drift at an
       I0 held only within 2 %.
     - binding
     - The budget carries the measured 0.61 dB of trim error, I0 held within
       1 % and the LO swing within 3 % over supply, and a DAC step of at most
       0.2 dB near the picked codes, for 0.90 dB at a resistor corner.
     - row trimmed_gain_window (trim_window at tt, ss_hot and ff_cold); row
       crossing_gain in the crossings configuration (trim bench at ss and ff
       with low resistors at 1.98 V and both temperatures, and the other
       crossings); attempts recorded under ``doc/attempts``.
   * - R3-2
     - A DAC that mirrors the constant IREF under a fixed rising share gives
       each code the slope S/I0(code). The codes that ss (high resistors) and
       ff (low resistors) pick differ 1.51 times in I0, while they need 0.30
       and 0.49 %/K, so the best single share is at least 0.5 dB off.
     - binding
     - The DAC's base and its binary fingers mirror one current that
       trim_bias makes with the temperature law of the input stage, so the
       relative slope of I0 does not depend on the code.
     - trim_window at ss_hot and ff_cold (picked codes far apart); row
       trim_step and trim_monotonic (code_sweep); row trim_range.
   * - R3-3
     - A tail set by a bare Vgs difference over res_high_po raises the LO
       swing 14 to 19 % from 27 to 85 C, so the on gate, the tails and the
       quad's source rise 21 to 35 mV and the 15 mV quad margin at ff,
       1.98 V, 85 C, high resistors becomes negative.
     - binding
     - lo_buffer sets its tail from a Vgs plus a scaled Vgs difference over
       the load's own res_high_po units, so the swing at the quad gates has a
       temperature coefficient near zero and follows a ratio of identical
       resistors.
     - row crossing_margin_quad at ff_hv_hot_hr and ff_hv_hot_lr (trim bench,
       crossings configuration); lo_swing_mv printed by the mix bench at every
       corner and crossing; rows lo_loop_stability and lo_startup for the
       buffer's reference loop.
   * - R3-4
     - VB = Vgs6 + I0 (R1 + R2) + Vgs5 reaches 1.575 V at ss, -20 C, 1.62 V
       with low resistors, which leaves 45 mV for a PMOS source that needs
       about 137 mV.
     - binding
     - VB is regulated: a loop compares a copy of the replica current with
       the DAC current and drives a PMOS pass device, which may run in
       triode, into VB and its 6 pF.
     - rows vb_loop_stability and bias_startup at every corner; row
       vb_regulation in place of the VB source margin; row i0_supply
       (trim bench); rows crossing_margin_m5 and crossing_margin_m8 at
       ss_lv_cold_lr; rows crossing_vb_regulation, crossing_i0_supply,
       crossing_vb_loop_stability and crossing_bias_startup at every
       crossing.
   * - R3-5
     - The held-state noise estimate passes the bias network's noise (about
       15 pA/sqrt(Hz) into TAILA at 50 MHz, against 4.9 pA/sqrt(Hz) from the
       source) straight to the IF, while the running quad chops it away.
     - stretch
     - The input stage's noise is taken from .noise at the two sidebands
       (and the third-harmonic bands at one ninth of the weight), and the
       quad's, the loads' and the followers' from held states at 50 MHz.
     - noise bench (row noise_figure, stretch): nf_dsb_db beside the first
       version's nf_held_dsb_db and, at every corner, the estimate without
       the bias network's noise (13.76 dB with and without it at tt, where
       the old held-state estimate counted 17.8 % from the bias network);
       ``tests/test_noise.py``.
   * - R4-1
     - With the low-threshold input stage, the IF-only trim error is 0.65 dB
       at ss with low resistors, not the 0.57 dB budgeted at ff. With the
       plan's shares, ss with low resistors at 1.98 V and -20 C sums to
       9.5 + 0.65 + 0.10 + 0.10 + 0.20 = 10.55 dB, as the second low-threshold
       attempt measured.
     - binding
     - The window's budget is tabulated at every case where the trim error,
       supply and temperature push the same way, with the adopted stage's
       measured trim errors and a one-sided temperature share (+0.05 dB cold,
       -0.30 dB hot at tt).
     - row crossing_gain at ss_hv_cold_lr and ff_lv_hot_hr (crossings
       configuration); row trimmed_gain_window; the sixth window attempt,
       with each term of the budget measured at its case by the drift_split
       bench.
   * - R4-2
     - Fifteen steps of at most 0.2 dB span 3.0 dB. The corners take about
       1.4 dB of it, and the IF reading's sigma over mismatch was at least
       0.26 dB, so four sigma on both sides needs about 3.3 dB.
     - binding
     - The spread of I0 is cut at its source (constant-gm pair, VB replica,
       sense path, DAC feed and input resistors), and the DAC's base and span
       are then set for four sigma of the remaining spread.
     - the sample sigma of gain_db over the ten mismatch samples that the
       mix bench runs at tt for row lo_if_isolation; row trim_range; rows
       trim_step and trim_monotonic (code_sweep); the production trim of
       every sample at tt and ss_hot (``make production-trim``); the model
       Monte Carlo's out-of-range share at tt, ss_hot and ff_cold (``make
       model-yield``).
   * - R4-3
     - A sum of a constant-gm share (+0.20 %/K) and a Vgs-difference share
       over res_high_po (at most +0.29 %/K) cannot give the +0.37 %/K that
       holds Gin at tt, and a difference of the shares nearly doubles the
       mismatch of the rising branch.
     - binding
     - The law stays a sum, set near +0.29 %/K, and temperature is budgeted
       as +0.05 dB cold and -0.30 dB hot at tt. More gain at 85 C may come
       from an LO swing that rises with temperature, with the quad gate
       replica holding the quad's margin.
     - row trimmed_gain_window (trim_window at tt, ss_hot and ff_cold); the
       drift split by term of ``make drift-split`` (drift_split bench,
       doc/drift_split.csv); row crossing_gain at the hot crossings.
   * - R5-1
     - A swing proportional to absolute temperature is 15.7 % lower at -20 C.
       At the sixth window attempt's 0.0093 dB of gain per per cent of swing
       (27 C, and less when cold) it gives back only 0.10 to 0.15 dB of the
       +0.30 dB temperature term, so ff with low resistors at 1.98 V and
       -20 C sums to 10.51 to 10.56 dB against the specification's 10.5 dB.
     - binding
     - The gain against the swing is measured at -20, 27 and 85 C at the worst
       cases first, the law's slope is set from those sensitivities, and a
       wider quad carries the rest. The LO pair keeps its tail and drains out
       of triode at 1.62 V and 85 C with the largest tail that the law asks
       for.
     - the sensitivity table of the seventh window attempt; row
       trimmed_gain_window at ff_cold; row crossing_gain at ss_hv_cold_lr
       (crossings configuration); the eighth window attempt, with the swing
       law, not yet run.
   * - R5-2
     - At ff with high resistors, 1.62 V and 85 C, holding V_pk/Vov_q gives
       back only 0.16 to 0.26 dB of the measured -0.59 dB commutation term, so
       the square law does not explain it. At the measured 0.015 dB per per
       cent, the -0.64 dB temperature term held to a -0.25 dB share needs +26
       to +36 % of swing at the gates and 51 to 71 mV more on the on gate's
       peak, not the plan's 20 % and 40 mV.
     - binding
     - The slope no longer comes from the square law. A run at one fifth of
       the RF and LO frequencies splits the commutation term into the
       crossing's share and a frequency-dependent loss, and the slope and the
       rise of the on gate come from measured sensitivities.
     - the split runs and the drift split at ff_lv_hot_hr, ss_hot and ff_cold
       in the seventh window attempt; row crossing_gain at ff_lv_hot_hr
       (crossings configuration); the eighth window attempt, not yet run.
   * - R5-3
     - Shown in part. The replica's quad copies XMQR and XMQC keep their gates
       at VDD, so quad gates lowered to VG would put the replica's tail off
       the real tails and move I0 against its DAC target, and vb_regulation
       would miss. The estimate that the quad-plus-M5 sum at ff, 1.62 V, 85 C
       is at most 170 mV does not stand, because the crossings run measures
       263 mV there (quad 81.5 mV, M5 181.6 mV at ff_lv_hot_lr).
     - own
     - m_q is set from the sum measured at both ff hot crossings with the
       swing law and the quad width in place. XMQR and XMQC take their gates
       from VG.
     - rows crossing_margin_quad, crossing_margin_m5 and
       crossing_vb_regulation at every crossing and row vb_regulation at every
       corner, in the eighth window attempt, which builds VG and is not yet
       run.
   * - R5-4
     - The matching table interleaved devices whose bodies are on different
       nets. The followers XM1 and XM2 of if_buffer have their bodies on IF_P
       and IF_N, so one isolated p-well shorts the IF outputs. XMR2 of the
       constant-gm pair has its body on SR2 and XMR1 on VSS. In a shared well
       XMR2 sees about 56 mV of source-body voltage against a Vgs difference
       of about 56 mV, which lowers the reference and I0 by about 20 %,
       outside the DAC's spare.
     - binding
     - Each follower sits in its own isolated p-well, the two mirrored. XMR2
       has its own isolated p-well, with XMR1 split symmetrically about it.
     - Not run yet. LVS of if_buffer and trim_bias, and I0 at code 5 in
       trim_bias's own configuration, come with the drawing of lo_buffer,
       if_buffer and trim_bias, which is not built yet.
   * - R5-5
     - Extraction writes one device a finger. The drawn core's 8 schematic
       MOSFETs are 258 extracted devices, and trim_bias has 104 MOSFETs with
       1,537 fingers, lo_buffer 15 with 170 and if_buffer 4 with 56. A deck
       with all three extracted carries about 2,000 MOSFETs in place of about
       380, while CI already takes 28 to 30 minutes against the
       specification's 30 minutes.
     - check
     - Before a block is drawn, one trim run with its devices split a finger
       each is timed, and the most repeated benches (trim, 14 runs) are
       shortened until CI holds 30 minutes with every block extracted.
     - Not run yet. The CI time of each configuration is measured with the
       drawing of lo_buffer, if_buffer and trim_bias, which is not built
       yet.
   * - F1
     - The follower loop through PS and PG kept 15.3 deg and 1.7 dB at
       ss_cold, and no bench opened it.
     - own
     - XRPS at a third, XCPS at four times.
     - Row follower_loop_stability at every corner and crossing.
