.. ===========================================================================
.. vb_headroom_lvt_2.rst: second low-threshold attempt at the VB headroom
.. ===========================================================================

Second attempt at the VB headroom with a low-threshold input stage
==================================================================

Change
------

The attempt was first run from a branch that never landed. Its netlist change
was later rebuilt on main from the table below, and is kept beside this
record as vb_headroom_lvt_2.patch (rf_input and trim_bias, with XMT at the 25
units that the first low-threshold attempt set).

The first attempt (vb_headroom_lvt.rst) built M5 to M8 as
sky130_fd_pr__nfet_01v8_lvt at half the width. It missed i0_supply at tt,
because the replica's quad copy XMQR had VB as its drain and ran in triode at
1.98 V, and it missed the M5 and M8 margins at ss_lv_cold_lr. This attempt
moves XMQR off VB and restores the full width of the low-threshold devices.

.. list-table::
   :header-rows: 1

   * - Device
     - First attempt
     - This attempt
     - Reason
   * - XMQR (trim_bias)
     - drain at VB, 16/0.15, 4 fingers
     - drain at VDD, 24/0.15, 6 fingers
     - TR follows VDD whatever VB does, and sits about 60 mV under TAILA
   * - XM5B, XRB, XM6B (trim_bias, new)
     - none
     - 1/8 stack from VB with no quad copy, 16 R1 in one resistor
     - Load of the pass device, not sensed, so the pole at VB stays
   * - M5, M6, M7, M8 (rf_input)
     - 120/0.15, 24 fingers
     - 240/0.15, 48 fingers
     - Less Vgs in M6 lowers S5 under M5 and D7 under M8
   * - XM5R, XM6R, XM7S (trim_bias)
     - 15/0.15, 3 fingers
     - 30/0.15, 6 fingers
     - 1/8 of M5 and M6 again
   * - XM6L, XM6C (trim_bias)
     - 5/0.15, 1 finger
     - 10/0.15, 2 fingers
     - Same density as M6
   * - XM8R (trim_bias)
     - 5/0.15, 1 finger
     - 15/0.15, 3 fingers
     - Two thirds of M8's density, against M8's own DIBL (see Analysis)

Every new or changed device is nfet_01v8_lvt except XMQR, which stands for a
quad device and stays nfet_01v8. XMT stays at 25 units, R1, R2 and the
constant-gm reference are unchanged, and anamix/port_factor_tt.csv was rebuilt
with ``tools/port_table.py`` for the new input stage.

Every run below is on the schematic (``--schematic``). The change is not drawn.

Runs
----

The branch already holds the bench changes that find low-threshold devices,
so the committed configurations were run directly, with the committed port
factor table.

::

   signoff sim signoff/anamix.toml vb_loop --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 -j 2
   signoff sim signoff/anamix.toml trim --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 -j 2
   signoff sim signoff/anamix.toml s11 --corner tt,ff_cold --schematic --samples 0 -j 2
   signoff sim signoff/anamix.toml mix --corner tt --schematic --samples 0 -j 2
   signoff sim signoff/crossings.toml vb_loop --corner ss_lv_cold_lr,ss_hv_cold_lr,ff_hv_hot_lr,ff_lv_hot_hr --schematic --samples 0 -j 2
   signoff sim signoff/crossings.toml trim --corner ss_lv_cold_lr,ss_hv_cold_lr,ff_hv_hot_lr,ff_lv_hot_hr --schematic --samples 0 -j 2

The two intermediate steps in the Analysis were run with the same vb_loop
and trim commands: the XMQR change alone at half width, then the full width
with XMQR at four times a 1/8 copy and XM8R at M8's density (with s11 and mix
as well, and the port factor table rebuilt for it).

The trim bench took about 48 s per corner, the vb_loop bench about 1 s, s11
about 5 s and mix 15 s. The port factor table took 81 s.

Figure
------

Schematic core, first attempt against this one. The first attempt's figures
are those of its own record, and a dash marks a corner that it did not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - First attempt
     - This attempt
   * - vb_loop_stability, codes 0 and 15
     - >= 45 deg
     - tt
     - 64.8 to 68.8 deg
     - 68.2 to 71.7 deg
   * -
     -
     - ss_hot
     - 68.4 to 77.3 deg
     - 70.0 to 71.6 deg
   * -
     -
     - ss_cold
     - 69.0 to 84.1 deg
     - 71.1 to 72.2 deg
   * -
     -
     - ff_cold
     - 64.3 to 68.6 deg
     - 67.9 to 71.2 deg
   * - picked code
     -
     - tt / ss_hot / ss_cold / ff_cold
     - 0 / 0 (out of range) / 0 (out of range) / -
     - 2 / 0 / 0 / 6
   * - headroom_m5
     - >= 50 mV
     - tt / ss_hot / ss_cold / ff_cold
     - 315.2 / 83.0 / 66.2 / - mV
     - 367.3 / 165.9 / 132.4 / 577.0 mV
   * - headroom_m8
     - >= 50 mV
     - tt / ss_hot / ss_cold / ff_cold
     - 341.7 / 116.2 / 86.4 / - mV
     - 416.0 / 223.1 / 171.4 / 617.9 mV
   * - headroom_quad
     - >= 50 mV
     - tt / ss_hot / ss_cold / ff_cold
     - 240.5 / 170.9 / 302.1 / - mV
     - 221.3 / 171.1 / 301.6 / 246.4 mV
   * - vb_regulation
     - +-1 %
     - tt / ss_hot / ss_cold / ff_cold
     - -0.45 / -0.44 / -0.28 / - %
     - -0.53 / -0.46 / -0.29 / -0.76 %
   * - i0_supply
     - +-1 %
     - tt / ss_hot / ss_cold / ff_cold
     - 1.07 / 0.18 / 0.33 / - %
     - 0.44 / 0.36 / 0.92 / 0.52 %
   * - branch_balance
     - +-2 %
     - tt / ss_hot / ss_cold / ff_cold
     - 1.02 / 0.97 / 1.18 / - %
     - -0.72 / -0.74 / -0.48 / -0.13 %
   * - trim_port_error
     - <= 0.6 dB
     - tt / ss_hot / ss_cold / ff_cold
     - 0 / 0.39 / 0.39 / - dB
     - 0.00 / 0.39 / 0.39 / 0.45 dB
   * - conversion_gain after trim
     - >= 8 dB
     - tt / ss_hot / ss_cold / ff_cold
     - 9.41 / 9.14 / 9.79 / - dB
     - 9.54 / 8.51 / 9.28 / 10.35 dB
   * - s11
     - <= -9 dB
     - tt / ff_cold
     - -18.84 / - dB
     - -15.26 / -13.07 dB
   * - function_typical (code 5)
     - >= 8 dB
     - tt
     - 10.44 dB
     - 10.25 dB
   * - lo_isolation_nominal
     - >= 40 dB
     - tt
     - 44.30 dB
     - 42.47 dB
   * - supply_current (code 15)
     - <= 13 mA
     - tt
     - 6.77 mA
     - 6.87 mA
   * - settling
     - <= 0.02 dB
     - tt
     - 0.004 dB
     - 0.009 dB
   * - crossing_vb_loop_stability
     - >= 45 deg
     - ss_lv_cold_lr
     - no crossing at code 15
     - 71.9 to 76.4 deg
   * -
     -
     - ss_hv_cold_lr / ff_hv_hot_lr / ff_lv_hot_hr
     - - / 64.0 to 68.4 / - deg
     - 66.8 to 70.5 / 67.6 to 70.6 / 69.0 to 72.0 deg
   * - crossing_margin_m5
     - >= 50 mV
     - ss_lv_cold_lr
     - 2.2 mV (code 2)
     - 64.2 mV (code 3)
   * - crossing_margin_m8
     - >= 50 mV
     - ss_lv_cold_lr
     - 33.0 mV
     - 109.2 mV
   * - crossing_margin_quad
     - >= 50 mV
     - ff_hv_hot_lr / ff_lv_hot_hr
     - 126.9 / - mV
     - 124.6 / 129.9 mV
   * - crossing_branch_balance
     - +-2 %
     - ss_lv_cold_lr / ss_hv_cold_lr / ff_hv_hot_lr / ff_lv_hot_hr
     - 0.41 / - / 0.96 / - %
     - -0.72 / -0.46 / 0.09 / -0.96 %
   * - crossing_vb_regulation
     - +-1 %
     - ss_lv_cold_lr / ss_hv_cold_lr / ff_hv_hot_lr / ff_lv_hot_hr
     - 0.03 / - / -0.58 / - %
     - -0.12 / -0.84 / -0.77 / -0.35 %
   * - crossing_i0_supply
     - +-1 %
     - ss_lv_cold_lr / ss_hv_cold_lr / ff_hv_hot_lr / ff_lv_hot_hr
     - -2.77 / - / 2.86 / - %
     - 0.54 / 0.54 / 0.61 / 0.57 %
   * - crossing_gain
     - 8.5 to 10.5 dB
     - ss_lv_cold_lr / ss_hv_cold_lr / ff_hv_hot_lr / ff_lv_hot_hr
     - 10.14 / - / 9.67 / - dB
     - 10.34 / 10.55 / 9.67 / 8.32 dB

IIP3, the IF bandwidth, the noise estimate and the startup, lo_loop,
trim_range and code_sweep benches were not run for this attempt.

Result
------

On the schematic, every row of the trim, vb_loop, s11 and mix benches in
``signoff/anamix.toml`` holds at the four corners run. At the crossings, the
VB loop now has a crossing at code 15 at ss_lv_cold_lr (71.9 deg), the M5 and
M8 margins there are 64.2 and 109.2 mV, and I0 stays within 0.61 % over
supply at every crossing run. Two rows miss, both crossing_gain: 10.55 dB at
ss_hv_cold_lr and 8.32 dB at ff_lv_hot_hr, against the 8.5 to 10.5 dB window.
S11, the gain at code 5 and the nominal LO isolation keep holding, but each is
lower than in the first attempt (by 3.6 dB, 0.19 dB and 1.8 dB at tt).

Analysis
--------

With its drain at VDD, XMQR puts TR a Vgs under VDD at both supply ends, so
XM5R sees the same rise of Vds as M5 (359 against 364 mV from 1.62 to
1.98 V at ss_cold, code 0, transient mean). That alone brought i0_supply at tt
from 1.07 to 0.47 % and crossing_i0_supply from -2.77 and 2.86 % to 0.07 and
0.70 %. The VB node lost its DC path through the replica, so the unsensed
stack XM5B, XRB, XM6B now carries the pass current. The replica no longer
needs VB above TR, and the loop at code 15 found a crossing at ss_lv_cold_lr
with the half-width devices already (90.6 deg, 34.8 dB of DC gain). The M5
margin there stayed at 4.1 mV and the M8 margin at 30.4 mV, because neither
depends on VB. M5's drain is TAILA, set by the quad, and its source is
S5 = Vgs6 + I0 (R1 + R2).

Restoring 240 um lowers Vgs6, so S5 falls under TAILA and D7 under TAILB,
and the M5 and M8 margins at ss_lv_cold_lr rose to 74.1 and 98.4 mV with XMQR
at four times a 1/8 copy. This step had two side effects. The branch error
rose to 2.20 % at ff_cold and 2.53 % at ff_hv_hot_lr, and i0_supply reached
1.09 % at ss_cold.

The branch error comes from M8. XMQC hangs from VC, so XM8R runs at about
0.55 V of Vds while M8 runs at 0.75 V at ff_cold, 1.98 V. M8 then needs 15 mV
less Vgs than its copy, D7 sat 15 mV above G6 and I7 ran 2.2 % above I5
(1.52 % at half the width). Three M8 fingers in XM8R, at two thirds of M8's
density, take this offset out at 1.98 V and leave the branch error between
-0.96 and 0.09 % at every corner and crossing run. The VC replica still does
not follow TAILB, so the error still moves with supply (-0.72 % at
ss_lv_cold_lr, -0.46 % at ss_hv_cold_lr).

The rise of I0 at ss_cold is most likely from the tail's dips at the LO
crossings, which push M5 toward its knee at 1.62 V and lower its mean current
there, while the replica sees no dip. This was not isolated. XMQR at three
times a 1/8 copy sets TR about
60 mV under the mean of TAILA at both supply ends and brought i0_supply at
ss_cold to 0.92 %. It leaves 0.08 % to the limit, and the same offset costs
the M5 crossing margin 10 mV (64.2 against 74.1 mV).

The port factor table fell by 0.44 to 0.49 dB at every code, since R_in is
lower with the wider devices. S11 at ff_cold is -13.07 dB, close to the
-12.27 dB of the nfet_01v8 schematic in the README. The trim now picks codes
0 to 6 over the four corners, with none out of range.

The crossing_gain misses belong to the trimmed window, not to the headroom.
ff_lv_hot_hr was not run in the first attempt, and the README gives 7.60 dB
there for the extracted nfet_01v8 core. At ss_hv_cold_lr the trim estimate
reads 0.65 dB under the port gain (the resistor corner's trim error), and the
trimmed gain of 10.55 dB lands 0.05 dB over the window. The step before, with
XMQR at four times a 1/8 copy and XM8R at M8's density, picked code 2 there
and gave 10.38 dB. The last step moved the pick to code 3, and which of its
two changes did so was not separated.

Open items
----------

* anamix/noise.py, tests/test_bench.py and cells/layout/mixer_core.py still
  assume nfet_01v8, as in the first attempt. They were not changed or run.
* crossing_gain at ss_hv_cold_lr and ff_lv_hot_hr is missed.
* i0_supply at ss_cold has 0.08 % left against its limit.
* The change is not drawn, so no extracted figure exists for it.
