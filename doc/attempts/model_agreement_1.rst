.. ===========================================================================
.. model_agreement_1.rst: quasi-static commutation from the DC switching law
.. ===========================================================================

Attempt 1 at model_agreement
============================

Change
------

The first model. Every term comes from a held quad: R_in and Tail from an
.ac at 2.45 GHz with the quad gates at VDD +- 0.2 V, Tail as the Norton
current that reaches the IF nodes; R_L and A_if from a differential current
injected at the IF nodes at 50 MHz; Commutation as the first harmonic of the
quad's DC switching law, m(vd), over the gate waveform of a lo_buffer
transient, against 4/pi.

Run
---

``bash .ci/run`` on a clean clone of the commit that landed the model
(``signoff run signoff/anamix.toml``, model bench, extracted core, code 5).

Figure
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt
     - 11.04 dB
     - 9.67 dB
     - 1.36 dB
   * - ss_hot
     - 10.50 dB
     - 8.95 dB
     - 1.55 dB
   * - ss_cold
     - 11.29 dB
     - 9.71 dB
     - 1.59 dB
   * - ff_cold
     - 11.86 dB
     - 10.39 dB
     - 1.46 dB

Missed at every corner by a near-constant factor of about 0.84.

Analysis
--------

A schematic run of the whole circuit at tt with zero-volt probes between the
input stage and the quad split the factor three ways (same models and
options as the bench):

* The quad's IF node voltage per tail current at 2.45 GHz was 0.92 of
  (2/pi) Commutation R_L: the quasi-static law leaves out the charge of the
  tail and gate capacitances within the LO transitions.
* The IF output over the IF node at 50 MHz was 0.93 with the quad running
  against 0.97 from the held .ac. A 50 MHz current injected at the IF nodes
  with the LO running gave 0.97 again, so the loss comes with the RF: the
  followers mix the sum product at 4.85 GHz with the 2 LO common-mode ripple
  of the IF nodes (34 mV) back to 50 MHz.
* The Norton current of the held input stage was within 1 % of the current
  measured at the probes with the quad running.
