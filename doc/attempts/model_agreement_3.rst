.. ===========================================================================
.. model_agreement_3.rst: held states at the running tail level
.. ===========================================================================

Attempt 3 at model_agreement
============================

Change
------

The running transients come first and give the mean tail level at codes 0,
5 and 15. For every code, the held quad's gates are moved down until the
held tails sit at that level (five steps of the tail's own error, checked to
2 mV), and Tail, R_in, R_L, I0 and the switching law are taken there. The
running-quad commutation and A_if of attempt 2 stay.

Run
---

``signoff sim build/model_dev.toml model --corner tt,ss_hot,ss_cold,ff_cold``
with three steps, then ``signoff sim build/model_dev.toml model --corner
ss_hot`` with five (extracted core, code 5). At ss_hot three steps left
code 14 1.2 mV off the running level and the bench stopped.

Figure
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Gate drop
   * - tt
     - 9.75 dB
     - 9.67 dB
     - 0.08 dB
     - 57 mV
   * - ss_hot
     - 9.14 dB
     - 8.95 dB
     - 0.19 dB
     - (five steps)
   * - ss_cold
     - 9.99 dB
     - 9.71 dB
     - 0.28 dB
     - 59 mV
   * - ff_cold
     - 10.44 dB
     - 10.39 dB
     - 0.05 dB
     - 54 mV

Met at every corner. The bench that landed replaces the five fixed steps by
one step of the tail's own error and one secant step, which reaches the same
levels, and keeps lo_buffer in the held fixture on open nets. CI's
``signoff run signoff/anamix.toml`` on that version read 0.080 dB at tt,
0.192 dB at ss_hot, 0.281 dB at ss_cold and 0.047 dB at ff_cold (extracted
core, code 5).
