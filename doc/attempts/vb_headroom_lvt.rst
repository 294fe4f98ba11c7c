.. ===========================================================================
.. vb_headroom_lvt.rst: low-threshold input stage for the VB headroom
.. ===========================================================================

Attempt at the VB headroom with a low-threshold input stage
===========================================================

Change
------

The cells of this attempt are not kept on main. Main keeps the netlist
change of the second low-threshold attempt instead, as
vb_headroom_lvt_2.patch beside its record, *Second attempt at the VB headroom
with a low-threshold input stage*, whose section Change lists it device by
device. That patch keeps the low-threshold devices and the 25 DAC units of
XMT set here, and differs in three ways: M5 to M8 are at the full
240/0.15 um with their replicas scaled to match, the drain of XMQR moves
from VB to VDD, and an unsensed load stack is added on VB. It therefore does
not give the figures below.

The stack under VB is VB = Vgs5 + I0 (R1 + R2) + Vgs6, and at ss, 1.62 V it
reaches VDD. This attempt builds M5, M6, M7 and M8 as
sky130_fd_pr__nfet_01v8_lvt at its least length (0.15 um, the shortest bin of
the kit's model), which lowers each Vgs of the stack.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - M5, M6, M7, M8 (rf_input)
     - nfet_01v8, 240/0.15, 48 fingers
     - nfet_01v8_lvt, 120/0.15, 24 fingers
     - Half the width keeps 1/gm at 0.8 mA (71.0 against 71.2 ohm at tt)
   * - XM5R, XM6R, XM7S (trim_bias)
     - nfet_01v8, 30/0.15, 6 fingers
     - nfet_01v8_lvt, 15/0.15, 3 fingers
     - Still 1/8 of M5 and M6, of the same device type
   * - XM6L, XM8R, XM6C (trim_bias)
     - nfet_01v8, 10/0.15, 2 fingers
     - nfet_01v8_lvt, 5/0.15, 1 finger
     - Same density as M6 and M8
   * - XMT (trim_bias)
     - 21 units
     - 25 units
     - Every code gives 0.84 of the former I0, so the picked codes stay where they were
   * - XMQR, XMQC (trim_bias)
     - 32/0.15, 8 fingers; 12/0.15, 3 fingers
     - 16/0.15, 4 fingers; 4/0.15, 1 finger
     - Keeps XMQR out of triode at 1.98 V (see Analysis)

The replica must use the same device type. With nfet_01v8 in the replica,
VB would be set by two regular Vgs and the low-threshold core would run at
several times its current. R1 and R2 are unchanged. The constant-gm reference
(XMR1, XMR2) stays nfet_01v8.

Every run below is on the schematic (``--schematic``). The change is not drawn,
so the extracted figures of the other records cannot be compared with it.

Runs
----

The cells were run as shown below, once on the unchanged worktree (before)
and once with the change (after). ``build/lvt.toml`` and
``build/lvt_crossings.toml`` are copies of the two configurations whose mix
deck and trim bench were pointed at copies that find the low-threshold
devices (see Open items). The trim's port factor table was rebuilt for the
new input stage with ``tools/port_table.py`` into the copy that the trim bench
read.

::

   signoff sim CONFIG vb_loop --corner ss_cold,ss_hot,tt,ff_cold --schematic --samples 0 -j 2
   signoff sim CONFIG trim --corner ss_cold --schematic --samples 0 -j 2
   signoff sim CONFIG trim --corner tt,ss_hot --schematic --samples 0 -j 2
   signoff sim CONFIG s11 --corner tt,ss_cold --schematic --samples 0 -j 2
   signoff sim CONFIG mix --corner tt --schematic --samples 0 -j 2
   signoff sim XCONFIG vb_loop --corner ss_lv_cold_lr,ff_hv_hot_lr --schematic --samples 0 -j 2
   signoff sim XCONFIG trim --corner ss_lv_cold_lr,ff_hv_hot_lr --schematic --samples 0 -j 2

CONFIG is ``signoff/anamix.toml`` before and ``build/lvt.toml`` after, and
XCONFIG is ``signoff/crossings.toml`` before and ``build/lvt_crossings.toml``
after.

Figure
------

Schematic core, before and after the change. A picked code of 0 at ss is out
of range on the schematic in both cases, as in the README.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Before
     - After
   * - vb_loop_stability, code 0 / code 15
     - >= 45 deg
     - ss_cold
     - 82.2 / no crossing
     - 69.0 / 84.1 deg
   * -
     -
     - ss_hot
     - 70.9 / no crossing
     - 68.4 / 77.3 deg
   * -
     -
     - tt
     - 64.4 to 67.7 deg
     - 64.8 to 68.8 deg
   * -
     -
     - ff_cold
     - 63.2 to 67.5 deg
     - 64.3 to 68.6 deg
   * - headroom_m5
     - >= 50 mV
     - ss_cold
     - 31.4 mV (code 0)
     - 66.2 mV (code 0)
   * -
     -
     - ss_hot
     - 60.7 mV (code 0)
     - 83.0 mV (code 0)
   * -
     -
     - tt
     - 266.6 mV (code 1)
     - 315.2 mV (code 0)
   * - headroom_m8
     - >= 50 mV
     - ss_cold
     - 80.6 mV
     - 86.4 mV
   * - headroom_quad
     - >= 50 mV
     - ss_hot / tt
     - 127.3 / 191.7 mV
     - 170.9 / 240.5 mV
   * - i0_supply
     - +-1 %
     - tt / ss_hot / ss_cold
     - 0.76 / 0.45 / 0.08 %
     - 1.07 / 0.18 / 0.33 %
   * - branch_balance
     - +-2 %
     - tt / ss_cold
     - 0.59 / -0.65 %
     - 1.02 / 1.18 %
   * - conversion_gain after trim
     - >= 8 dB
     - tt / ss_hot / ss_cold
     - 9.48 / 8.90 / 9.52 dB
     - 9.41 / 9.14 / 9.79 dB
   * - function_typical (code 5)
     - >= 8 dB
     - tt
     - 10.41 dB
     - 10.44 dB
   * - lo_isolation_nominal
     - >= 40 dB
     - tt
     - 40.97 dB
     - 44.30 dB
   * - s11
     - <= -9 dB
     - tt / ss_cold
     - -14.92 / -16.10 dB
     - -18.84 / -18.11 dB
   * - supply_current (code 15)
     - <= 13 mA
     - tt
     - 7.20 mA
     - 6.77 mA
   * - crossing_vb_loop_stability, code 15
     - >= 45 deg
     - ss_lv_cold_lr
     - no crossing
     - no crossing
   * - crossing_margin_m5
     - >= 50 mV
     - ss_lv_cold_lr
     - -22.2 mV (code 1)
     - 2.2 mV (code 2)
   * - crossing_margin_m8
     - >= 50 mV
     - ss_lv_cold_lr
     - 45.3 mV
     - 33.0 mV
   * - crossing_branch_balance
     - +-2 %
     - ss_lv_cold_lr
     - -2.04 %
     - 0.41 %
   * - crossing_i0_supply
     - +-1 %
     - ss_lv_cold_lr / ff_hv_hot_lr
     - -2.76 / 2.15 %
     - -2.77 / 2.86 %
   * - crossing_margin_quad
     - >= 50 mV
     - ff_hv_hot_lr
     - 82.4 mV
     - 126.9 mV
   * - crossing_gain
     - 8.5 to 10.5 dB
     - ss_lv_cold_lr / ff_hv_hot_lr
     - 10.02 / 9.33 dB
     - 10.14 / 9.67 dB

IIP3 (``signoff sim build/lvt.toml iip3 --corner tt,ss_cold``, through a copy
of the bench that reads the rebuilt port factor table) is -0.83 dBm at tt and
-2.03 dBm at ss_cold after the change, against the -10 dBm limit. The
unchanged schematic was not run for it.

Result
------

On the schematic, the change closes vb_loop_stability at ss_cold and ss_hot
(the loop now has a crossing at code 15 with 77 to 84 deg) and headroom_m5 at
both slow corners (66.2 and 83.0 mV). S11, the trimmed gain, the gain at
code 5 and the nominal LO isolation keep holding, and the LO isolation rises
by 3.3 dB with the smaller tail capacitance. It misses i0_supply at tt
(1.07 %, against 0.76 % before) and every row that failed at
ss_lv_cold_lr, where the M5 margin is still 2.2 mV and the loop still has no
crossing at code 15.

Analysis
--------

VB fell 92 mV at ss_cold, code 0 (1.559 to 1.467 V, transient mean), from
46 mV less Vgs in M5 and in M6. The M5 margin gained only 27 mV of it at the
first sizing, because the low-threshold device at half the width has a larger
Vdsat (76 against 59 mV at 0.64 mA). With the same 1/gm at the same I0, the
stage had 0.7 dB more gain at code 5 (11.11 dB) from its smaller drain and
gate capacitance, so the DAC reference was widened to 25 units. The lower I0
that then gives the trimmed gain is where the rest of the margin came from.

The supply rows were made worse by the lower VB. The replica's XMQR has VB as
its drain and TR, at about VDD - 0.7 V, as its source. At 1.98 V the
low-threshold VB sits near TAILA, so XMQR at its former size had 77 mV
across it and ran in triode, TR rose 38 mV less than TAILA, and I0 rose 1.6 %
from 1.62 to 1.98 V at tt. Halving XMQR moved this to 1.07 %. A quarter of
its size gave -0.07 % at tt in a side run at code 1, but it put TR 133 mV
below TAILA at 1.62 V, which leaves XM5R little Vds at ss, 1.62 V and -20 C.
It was not run there. The replica cannot hold TR at the level
of TAILA once VB falls below TAILA plus the Vdsat of XMQR, so a stack this
low needs a replica whose quad copy does not hang from VB.

At ss_lv_cold_lr the M5 margin rose by 24 mV (code 1 before, code 2 after),
where 72 mV more was needed. The margin is a transient minimum, taken while
both quad devices are nearly off at the LO crossings and the tail dips. The
loop at code 15 still meets VDD there, and the M8 margin fell from 45.3 to
33.0 mV.

A wider low-threshold device (240 um, the former geometry) has 77 mV less
Vgs and only 10 mV more Vdsat at 0.64 mA, ss, -20 C, and the trim would then
pick a still lower I0. It was characterised with a DC sweep but not run
through the benches.

Open items
----------

The change cannot land on its own, because files outside the input stage and
the bias assume nfet_01v8:

* anamix/bench.py finds the core's devices only as nfet_01v8, so the trim
  bench cannot measure the margins of M5, M7 and M8.
* benches/mix.sp reads the replica current from XM6R by its nfet_01v8 name.
* anamix/noise.py rejects devices it does not know.
* tests/test_bench.py expects the nfet_01v8 probe names in the schematic, and
  test_probes_in_the_schematic fails with the change.
* anamix/port_factor_tt.csv must be rebuilt, since the port factor rose by
  0.5 dB at every code.
* cells/layout/mixer_core.py must draw M5 to M8 at the new width with the
  low-threshold implant, before the extracted core and LVS can be run.
