.. ===========================================================================
.. model_agreement_2.rst: commutation and A_if from the running quad
.. ===========================================================================

Attempt 2 at model_agreement
============================

Change
------

The core's two tails are brought out as ports of a copy of the netlist, in
the schematic and the extracted core alike, so that the bench can feed them.

* Tail: the input stage's Norton current into the tails, from two held .ac
  runs at 2.45 GHz: the tail voltage driven from the pin over the tail voltage
  driven by a unit differential tail current.
* Commutation: lo_buffer drives the quad while a known differential current
  of 20 uA at 2.45 GHz is fed into the tails; the IF node amplitude at 50 MHz
  over (2/pi) x 20 uA x R_L, at codes 0, 5 and 15, interpolated against I0.
* A_if: IF output over IF node at 50 MHz in the same transient.
* The quasi-static commutation of attempt 1 is still printed beside it.

Run
---

``signoff sim build/model_dev.toml model --corner tt,ss_hot,ss_cold,ff_cold``
(the model bench of signoff/anamix.toml, extracted core, code 5).

Figure
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Commutation (quasi-static)
   * - tt
     - 9.86 dB
     - 9.67 dB
     - 0.19 dB
     - 0.827 (0.958)
   * - ss_hot
     - 9.26 dB
     - 8.95 dB
     - 0.30 dB
     - 0.782 (0.939)
   * - ss_cold
     - 10.16 dB
     - 9.71 dB
     - 0.46 dB
     - 0.834 (0.971)
   * - ff_cold
     - 10.58 dB
     - 10.39 dB
     - 0.19 dB
     - 0.843 (0.975)

Met at every corner, with 0.04 dB left at ss_cold.

Analysis
--------

The model still reads high. The held gates sit at VDD + 0.2 V, while the
real LO spends part of each period below its peak, so the held tails stand
about 50 mV above the running quad's mean. M5 and M8 then see more drain
voltage in the held runs than in use; the held I0 at code 5 at tt was 3 %
above the running one on the schematic. At ss_cold, where M5 has the least
headroom, the error is largest.
