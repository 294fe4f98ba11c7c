.. ===========================================================================
.. design_notes.rst: design failures met, with cause and fix
.. ===========================================================================

===================
anamix Design Notes
===================

1 Input stage and quad headroom
===============================

The plan assumed a threshold of 0.45 V. The kit's nfet_01v8 reaches 3.3 uA/um
only at Vgs = 0.7 V (L = 0.15 um, tt, 27 C), so its threshold is nearer 0.65 V
(``make gmid``, ``doc/gmid_tt.csv``). With the LO high level at VDD, the stack
from the quad gate down to VSS holds Vgs_q, Vds5, I0 (R1 + R2) and Vgs6.

A DC sweep of the first cut (M5 and M6 at W = 60 um, quad on the substrate,
LO high at VDD, ideal VB and VC) gave these results at I0 = 1 mA:

* tt, 1.8 V: M5 in triode, Vds5 - Vdsat5 = -109 mV.
* ss_hot and ss_cold, 1.62 V: I0 could not reach 1 mA with VB at VDD.

The following fixes were made, in this order:

1. M5, M6 and M7 were widened to W = 240 um (gm/ID about 17 at 0.8 mA), so Vgs
   falls by about 0.1 V.
2. The LO reaches the quad gates through MIM capacitors inside lo_buffer, and
   the gates are held at VDD by poly resistors. The on gate then sits at VDD
   plus half the coupled swing (about 0.2 V), and the tails rise with it.
3. Each quad pair sits in its own p-well tied to its tail. The mix bench at
   ss_hot with a fixed VB gave 4 mV of M5 margin with the quad on the
   substrate and 113 mV with it body-tied, while the quad kept 140 mV. This
   reverses the plan's choice (quad on the substrate), which was made for a
   DC-coupled LO.
4. M8 is body-tied too, so VC stays under the PMOS headroom limit of
   trim_bias at 1.62 V.

The price of fix 2 is that a DC level on the LO pins no longer reaches the
quad. The s11 and noise decks therefore hold the quad gates directly, at VDD
plus and minus 0.2 V through 50 ohm.

2 Models and simulation
=======================

* The kit's deep n-well junction diodes (sky130_fd_pr__model__parasitic__diode_pw2dn
  and sky130_fd_pr__diode_pw2nd_05v5) stopped the mix transient with
  "Timestep too small" on the supply branch at every reltol tried. The well
  junctions of M5, M8, the quad pairs and the followers were first modelled
  as estimated capacitances to VDD (0.1 fF/um2 of area plus 0.37 fF/um of
  edge), like the wire loads. Since the core is drawn, its well junctions
  come from the extraction as linear capacitances (section 8); the
  followers in if_buffer keep their estimates.
* The stand-alone ngspice runner first accepted a log in which a transient had
  stopped with "Timestep too small". It now fails on that message, on
  "doAnalyses" and on any "Error:" line.
* The IIP3 extractor read -92 dBm from a capture with the tones at -100 dBm.
  The differential IF offset was still settling in the window from 10 to
  50 ns, and its leak into the IM3 bins (about 3e-7 V at tt) stood far above
  the numerical floor, so the products counted as decided. The extractor now
  adds a settling floor, the change of each bin between the two halves of the
  window, and the iip3 bench captures two 25 MHz periods from 50 to 130 ns.
  At -30 dBm per tone and tt, the IM3 products stand 200 times above
  that floor, and a capture at -80 dBm per tone is refused as undecided.
* With the second-version bias and LO buffer merged, the iip3 bench at
  ff_cold stopped as undecided: the lower IM3 product (2.96e-5 V) moved by
  3.8e-6 V between the two halves of the 50 to 130 ns window, and by 8 % at
  tt, while ss_hot and ss_cold had settled. The capture now runs from 130 to
  210 ns, where the products stand 86 to 1400 times above their floors at
  tt, ss_hot and ff_cold (``signoff sim signoff/anamix.toml iip3 --corner
  tt,ff_cold,ss_hot --samples 0``, extracted core).

3 Bias and buffers
==================

The trim_bias notes below describe the first version's bias, which section 10
replaced.

* trim_bias, temperature branch: the first cut took a large Widlar current
  (about 120 uA at the summing node) less a fixed 94 uA IREF copy. That gave
  +0.52 %/K, and the resistor corner moved I0 at code 5 by 0.38 mA. The
  branch now subtracts a smaller IREF copy (XMPS, 10 fingers of 6.25 uA) from
  a Widlar set by XRW (l = 3.0 um), for +0.24 %/K. At code 5, 27 C and
  1.8 V, I0 is 0.82 mA at tt, 0.70 mA at ss/high and 0.69 mA at ff/high,
  against 0.99 mA at ss/low and ff/low (branch deck, schematic). A high R_L
  thus gets a lower current, which is the direction the gain needs.
* trim_bias, supply: at a fixed VB, I0 moved from 0.680 to 0.804 mA between
  1.62 and 1.98 V, because M5 (L = 0.15 um) sees DIBL from a drain that
  follows VDD, while the replica M5R is diode-connected. An NMOS copy of the
  on quad device (XMQR, gate at VDD) now sits between VB and the drain of M5R,
  so the replica's drain follows VDD too. I0 then stays within 2 to 4 % of
  eight times the replica current at every supply. The rest of the spread
  comes from the VB source PMOS, which runs out of headroom at 1.62 V (a
  pending row), and from the summing node (+-2 %).
* trim_bias, branch balance: with I0 about 2 % above eight times the replica
  current, the VC replica held M7's drain low and I7/I5 reached 0.977 at
  ss_cold. XM8R was narrowed from w = 15 to 12 um.

* lo_buffer: with its inputs biased at 1.0 V the tail fell into triode at
  ss and 1.62 V (0.13 V across it, 1.16 mA). The inputs are biased at two
  thirds of VDD by matched res_high_po dividers, and the tail has 33 units.
* if_buffer: at L = 0.15 um the follower's gds held the gain to 0.933 to
  0.94. The followers use L = 0.25 um.

4 Trim procedure
================

The first trim search referred the IF amplitude to the matched port level,
half the source EMF. Because the trim moves I0, it moves R_in with R_b, and
the tester reading of a matched micromixer follows R_L/(R_s + R_in) rather
than the port gain. At tt the reading reached 9.5 dB only at code 11, where
the port gain was 10.55 dB and R_in about 40 ohm, and the window then reached
11.43 dB at 1.98 V and -20 C.

The tester still reads only the IF amplitude, at a calibrated source level,
as the specification states. It refers the reading to the port with a
characterised port factor for each code, ``20 log(abs(V_pin)/(V_s/2))``, measured
once from the schematic at tt, 27 C and 1.8 V (``make port-table``). At tt
the estimate equals the port gain within 0.001 dB. At the resistor corners
R_in at the picked code differs from the table, and the estimate is off by
0.52 dB at ss/high and 0.59 dB at ff/low. This error is a project row
(trim_port_error, at most 0.6 dB) and takes about half of the trimmed gain
window. The three attempts at that row are recorded under ``doc/attempts``.

5 Input stage runs
==================

The runs below were made with the branch deck of the first version
(``signoff sim signoff/anamix.toml branch``) on the schematic at code 5, with
the quad gates at VDD and no LO, and describe the first version's bias. The
deck probed the core's devices by their schematic names, which the
extraction renumbers, so it was removed when the core was drawn; the trim
bench now prints I0, the branch error and I0 over supply at the picked code
(section 11).

The ratio I7/I5 is given over supply at each corner in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - tt
     - 0.981
     - 0.991
     - 1.000
   * - ss_hot
     - 0.991
     - 0.997
     - 1.002
   * - ss_cold
     - 0.986
     - 0.992
     - 0.998
   * - ff_cold
     - 0.978
     - 1.003
     - 1.023

I0 and the branch resistances at tt over temperature are given below.

.. list-table::
   :header-rows: 1

   * - Temperature
     - I0 (mA)
     - R_b5 (ohm)
     - R_b6 (ohm)
     - R_in at DC (ohm)
   * - -20 C
     - 0.716
     - 97.9
     - 97.2
     - 48.8
   * - 27 C
     - 0.817
     - 98.8
     - 99.3
     - 49.5
   * - 85 C
     - 0.916
     - 102.5
     - 103.7
     - 51.5

The 16-code sweep at tt (``make sweep``, transient, port gain) runs from
6.92 dB at code 0 to 11.21 dB at code 15, monotonic, with steps from 0.62 dB
(code 0 to 1) down to 0.08 dB (code 14 to 15). The first four steps exceed
0.4 dB, because the gain is concave in I0 and the DAC is linear. This is a
pending row.

6 Wire loads
============

Every net between blocks carries an estimated wire capacitance until the
macro is drawn. The values are listed in the table below and are placed in
``cells/anamix.spice``. The tail estimates were removed from the core's
schematic when the core was drawn; the extraction gives them (section 8).

.. list-table::
   :header-rows: 1

   * - Net
     - Load (fF)
   * - RF
     - 40
   * - LOP_I, LON_I
     - 30 each
   * - IFP_I, IFN_I
     - 25 each
   * - IF_P, IF_N
     - 30 each
   * - VB, VC
     - 20 each
   * - NB_LO, NB_IF
     - 15 each
   * - TAILA, TAILB (removed, now extracted)
     - 30 each

7 LO-to-IF isolation
====================

The first landing gave 35.5 dB of LO-to-IF isolation at tt with no mismatch
at all. Two causes were tried on the mix bench at tt with mismatch off
(``signoff sim signoff/anamix.toml mix --corner tt --samples 0``, schematic).
A 60 fF capacitor added to TAILA lowered the isolation to 30.8 dB, while M8
at the width of M5 raised it to 40.3 dB with a branch error of +2.6 %. The
LO fundamental therefore came mostly from the unequal drain capacitance of
M5 (240 um) and M8 (120 um) on the two tails, which the quad charges and
discharges at twice the LO as both switches pass through the low crossing.

M8 now has the size of M5, and the VC replica device XM8R is 24 um (1/10 of
M8, as before), which gives a branch error of -0.7 % and an isolation of
45.2 dB at tt. The wider cascode lowers the gain at code 5 from 9.29 to
8.81 dB, because D7 carries twice the capacitance behind 1/gm8, and the trim
takes about one code more.

8 Layout of the core
====================

mixer_core is drawn by ``cells/layout/mixer_core.py`` (``make gds``), which
writes ``build/gds/mixer_core.gds``. The load resistors are placed at the top,
the two quad pairs below them, M5 and M8 below the pairs, M6 and M7 below
those, and the VB and VC capacitors at the bottom. R1 and R2 are placed to the
left of M5, with the RF pin on their common met1 bar. Inside each device the
source and drain nets run on met2 rows, the blocks are joined by vertical met3
straps, and met4 is used only for the MIM top plates. The core passes DRC
(KLayout and Magic) and LVS in ``signoff run signoff/mixer_core.toml`` and
covers 11187 um2, most of it the two capacitors (``doc/mixer_core_layout.png``,
``make layout-png``).

The extraction gives the well junctions as linear capacitances to VDD, not as
the kit's deep n-well diodes. A single isolated nfet (10/0.15 um, nf = 4) was
drawn and extracted first, and a 20 ns transient of its netlist at tt ran to
the end. The estimated well and tail capacitors were therefore removed from
the core's schematic.

The failures met, with cause and fix, are listed below.

1. DRC, first run: 132 KLayout m1.5 and 528 Magic met1.5 errors. The met1
   strip on each source and drain was sized from the diffusion while its mcon
   column was centred, which left 0.045 um of end enclosure instead of
   0.06 um. The strip is now sized from the mcon column.
2. Extraction, IF balance: with the quad rows ordered tail, IFN_I, IFP_I,
   IFP_I coupled 3.87 fF to LOP_I while IFN_I coupled 1.74 fF to LON_I, and
   the two IF nets differed by 1.3 fF to the tails. The rows are now tail,
   IFP_I, IFN_I, tail, so each IF row has one tail and the other IF row as
   neighbours.
3. Extraction, gain: with met1 over the whole height of every source and
   drain strip, M5 and M8 carried 50.7 fF from drain to source, and G6 and D7
   carried 74.3 fF and 52.3 fF to VSS. The if_bandwidth bench at tt gave
   8.33 dB at 50 MHz on the extracted core against 9.36 dB on the schematic,
   and 9.40 dB with only the wiring capacitors of the extraction removed. Met1
   and mcon now cover a strip only under the met2 row of its own net, and li
   carries the current along the finger. This gives 25.0 fF, 45.8 fF and
   24.5 fF, and 8.57 dB.
4. The mix deck reads device currents and Vdsat through the schematic's
   instance names (@m.xdut.xcore...), which the extraction renumbers, so it
   stops with "no such vector" on the extracted core. The figures below for
   mix were taken from a copy of the deck without the core's headroom and
   branch probes. The mix deck now carries no probe inside the core. The
   trim bench finds M5, M7, M8 and the quad devices in the run's own netlist
   by their gate and channel nets, takes one finger of each, and scales its
   current by the number of fingers (``anamix/bench.py``). The tt run on the
   extracted core gave a branch error of -0.80 % and margins of 211 mV (M5),
   283 mV (M8) and 116 mV (quad) at code 8.
5. core_s11 is met on the extracted core (limit -9 dB): -10.10 dB at
   ss_cold before the second-version bias and LO buffer were merged, and
   -11.90 dB at ff_cold after (``signoff run signoff/mixer_core.toml``).
   signoff counts the row as open while lo_buffer, if_buffer and trim_bias
   have no layout.
6. The planted fault that draws M7 with half the fingers of M6 first changed
   the schematic alone. With the core extracted, that change no longer
   reaches the simulated netlist. The fault now changes the schematic and
   the layout alike (every second M7 unit left as a dummy), so LVS still
   matches, and function_typical falls to 4.33 dB at tt.

The extracted well and tail capacitances that replace the estimates are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate (fF)
     - Extracted (fF)
   * - S5 to VDD (M5 well)
     - 52
     - 37.8
   * - D7 to VDD (M8 well)
     - 52
     - 37.9
   * - TAILA, TAILB to VDD (quad wells)
     - 45 each
     - 27.7 each
   * - TAILA, TAILB to VSS (wiring)
     - 30 each
     - 1.9 each

The macro's figures at tt with mismatch off, extracted core against
schematic core, are given in the table below. The other blocks are schematic
in both runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - gain_db (mix)
     - 8.58
     - 9.37
   * - lo_if_isolation_db (mix)
     - 46.1
     - 40.5
   * - s11_max_db (s11)
     - -13.11
     - -13.95
   * - bw_mhz (if_bandwidth)
     - 862
     - 963

9 LO buffer
===========

The LO buffer holds the LO swing at the quad gates over supply, temperature
and resistor corner. Its tail is 18 copies of a replica device fed with a
reference current made by the buffer itself. A loop holds node B at the Vgs
of XMG1, which carries a fixed copy of the NB_LO current. B drives 20 units of
res_high_po (XRA) and a Widlar device (XMW) over 2 units (XRW), and the loads
are 4 of the same units in parallel. The swing is therefore a Vgs plus a
scaled Vgs difference, times a ratio of identical resistors. NB_LO sets only
the current in XMG1. The macro's supply current at code 15 rose from 6.32 to
7.26 mA (mix, tt, schematic).

The figures below were printed by ``signoff sim signoff/anamix.toml mix
--samples 0`` at the corners of the macro, and by the same bench in
``signoff/crossings.toml`` at the crossings, on the schematic at code 5. The
swing is the LO fundamental of LOP_I - LON_I (``lo_swing_mv``).

.. list-table::
   :header-rows: 1

   * - Run
     - Swing (mV), before
     - Swing (mV)
     - Quad margin (mV)
     - Gain (dB)
     - Isolation (dB)
   * - tt
     - 404.4
     - 413.2
     - 175.5
     - 9.04
     - 45.6
   * - tt, 1.62 V
     - 383.8
     - 405.6
     - 189.1
     - 8.70
     - 43.2
   * - tt, 1.98 V
     - 421.4
     - 419.8
     - 164.8
     - 9.32
     - 45.4
   * - tt, -20 C
     - 411.1
     - 411.6
     - 241.6
     - 9.26
     - 45.3
   * - tt, 85 C
     - 394.7
     - 411.7
     - 105.6
     - 8.51
     - 46.9
   * - ss_hot
     - 407.2
     - 412.0
     - 126.3
     - 8.19
     - 46.6
   * - ss_cold
     - 418.1
     - 406.8
     - 281.4
     - 8.39
     - 46.2
   * - ff_cold
     - 396.9
     - 422.2
     - 207.2
     - 10.36
     - 39.3
   * - ff_lv_hot_hr
     - 404.7
     - 398.9
     - 95.2
     - 6.97
     - 44.3
   * - ff_lv_hot_lr
     - 338.2
     - 394.3
     - 114.3
     - 7.62
     - 39.1
   * - ss_hv_cold_lr
     - 376.6
     - 417.0
     - 261.6
     - 10.06
     - 43.5
   * - ss_lv_cold_lr
     - 341.0
     - 405.4
     - 322.0
     - 8.33
     - 42.1
   * - ff_hv_hot_hr
     - 443.2
     - 416.1
     - 69.7
     - 7.92
     - 43.3

At tt the swing stays within 1.9 % of its 27 C, 1.8 V value over supply and
temperature, and every run lies within 394 to 422 mV. The fast corner still
spans 3.4 % about its mean, mostly from supply (ff_lv_hot_hr against
ff_hv_hot_hr). It comes from the XMG1 current, which follows VDD through
NB_LO and through the cascode gate of XMR0 on the common-mode replica.

The quad margin above is at code 5. With the trim_bias of the current tree,
the trim bench (``signoff sim signoff/crossings.toml trim``, schematic) picks
code 5 at ff_hv_hot_hr and gives 73.5 mV, and picks code 6 at ff_hv_hot_lr
and gives 77.1 mV, so the crossing_margin_quad row is met at both.

The failures met while the buffer was designed are listed below in the order
in which they were found, each with its cause and fix.

* Swing against supply, temperature and resistor corner. The first landing's
  tail was 33 NB_LO units at L = 0.5 um into 394 ohm loads. Its swing rose
  9.8 % from 1.62 to 1.98 V, because the tail sat 0.2 to 0.5 V from VSS and
  its current followed the common mode, and fell 16 % at the low resistor
  corner, because the current did not follow the loads. The tail is now a
  reference current over the load's own resistor type.
* Oscillation of the reference loop. The first loop (XMG1, XMG2, the PMOS
  mirror and node B) had no degeneration, 1 um PMOS devices and 0.8 pF at
  node A.
  Node B oscillated with a growing amplitude after 25 ns at ff_cold, and the
  gain settling figure reached 0.053 dB. XMG2 is now degenerated by two
  units, the PMOS mirror is shortened to L = 0.5 um and node A carries
  2.5 pF. An AC loop-gain run with the loop broken at the gate of XMG2 gives
  36.6 to 38.8 dB at DC, with NB_LO from an ideal 50 uA source, a phase margin of 77 to 80 degrees and a gain margin
  of 24 to 27 dB at tt, ss_hot, ss_cold, ff_cold, ss_lv_cold_lr, ff_lv_hot_lr
  and ff_hv_hot_hr. The lo_loop and lo_startup benches below now show the
  loop's stability and start-up on the whole macro.
* Tail copy over supply. With a diode-connected XMTD at 0.73 V against a tail
  at 0.26 to 0.47 V, the tail current rose 5.6 % from 1.62 to 1.98 V. XMPR, a
  scaled pair device with its gate at a 2/3 VDD replica, now holds XMTD at
  the tail's own drain voltage. With a fixed NB_LO the DC tail current of
  that version moved 0.8 %.
* NB_LO copy over supply. The XMG1 current changed 6.6 % from 1.62 to
  1.98 V and moved B by 5.5 mV, which the Widlar turns into a larger change
  of its own current. XMR0
  is cascoded and the PMOS copy is 2 um long. A cascode gate on node A was
  tried first. It closes a second, positive loop through XMP0 and XMPA, and
  the loop-gain run showed the main loop's sign inverted, so the gate is on
  the common-mode replica instead. A variant that fed XMG1 from the PMOS
  mirror itself removed NB_LO from the loop but made the swing 6.7 % higher
  at the low resistor corner (ff_lv_hot_lr against ff_lv_hot_hr), and was
  dropped.
* Coupling ratio against the capacitor corner. With 0.65 pF coupling, 0.81
  of the output swing reached the gates with high capacitors and 0.76 with
  low ones, since the MIM capacitance moves by about 12 % while the quad's
  gate capacitance does not. The coupling capacitors are now 2.1 pF (0.92 of
  the swing), and the gate resistors are 2.5 kohm to keep the gates' time
  constant near 5.5 ns.
* Swing against temperature. The pair does not fully steer at 85 C, so at tt
  the off output stays 50 mV below VDD against 28 mV at -20 C, and the swing
  fell 8.7 % with a reference that was flat in DC. The Widlar share was
  raised to about two thirds (XMW 256/0.5 um, XRW two units, XRA 20 units),
  which gives the reference a rising temperature coefficient and a flat swing.

The outputs still fall faster than they rise, because the pull-down is the
pair's current and the pull-up is the load. The lower load (242 against 394
ohm) shortens the rising edge at LOP_I from 128 to 106 ps and the falling edge
from 73 to 56 ps (10 to 90 %, tt). The gates now cross 2 to 9 mV below VDD
against 8 to 11 mV before, and the on gate peaks at VDD + 194 mV for a 413 mV
swing against VDD + 207 mV for 404 mV. The quad's margin at ff_hv_hot_hr rose
from 34.5 to 69.7 mV, mostly from the held swing and the lower peak. The
LO-to-IF isolation at tt without mismatch is 45.6 dB against 46.0 dB with the
first landing's buffer in the same run, so the edge change neither helped nor
harmed it.

The reference loop is opened at the gate of XMG2, where XRS (about 50 ohm of
res_generic_po) separates node A from the gate net AG. The lo_loop bench
places a series source across XRS and a shunt current source on AG, and
combines the two AC runs by Middlebrook's double injection, so the loop keeps
its closed-loop operating point and its loading on both sides. The bench
prints no margin when the loop gain at 1 kHz is not near 0 deg or when no
unity-gain crossing is found. A design deck that broke the loop with 1 MH and
1 F at the same gate gave 78.3 deg at tt against 78.4 deg from the bench.

The lo_startup bench ramps VDD, IREF and the trim pins from 0 V, once in 5 us
and once in 100 ns, with the LO and RF sources at rest. Its figure is the
current of XMP2 into node B, the loop's own output, 3 us after the ramp ends,
against the same current in a run that starts at the full supply. The worse
of the two ramps is printed. On the slow ramp at tt, B reaches its operating
point while VDD rises from 1.08 to 1.44 V.

The figures below were printed by ``signoff sim signoff/anamix.toml lo_loop``
and ``signoff sim signoff/anamix.toml lo_startup`` with ``--samples 0`` at code
5, with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Gain margin (dB)
     - Start-up error (%)
     - Reference current (uA)
   * - tt
     - 38.3
     - 27.2
     - 78.4
     - 25.9
     - 0
     - 111.0
   * - ss_hot
     - 37.2
     - 20.3
     - 79.8
     - 27.2
     - 0
     - 103.3
   * - ss_cold
     - 37.9
     - 23.1
     - 78.8
     - 26.2
     - 0
     - 95.8
   * - ff_cold
     - 38.8
     - 35.6
     - 77.5
     - 24.7
     - 0
     - 122.0

The swing at the fast corner was measured again on the schematic with
``signoff sim signoff/crossings.toml mix`` at the fast crossings and
``signoff sim signoff/anamix.toml mix --schematic`` at ff_cold. It spans
394.7 mV (ff_lv_hot_lr) to 422.8 mV (ff_cold), or 3.4 % about its mean
against the 3 % target, and rises 4.3 % from ff_lv_hot_hr to ff_hv_hot_hr.
A DC sweep at ff, 85 C and high resistors shows the XMG1 current rising
10.4 % from 1.62 to 1.98 V. Of this, 4.6 % is the NB_LO current of trim_bias
itself and 4.9 % is the copy in XMR0, whose drain follows the cascode gate on
VCMR.

A cascode gate from its own bias branch was tried. An NB_LO copy and a PMOS
mirror fed a replica of XMRC over 5 units of the reference resistor, which held
the drain of XMR0 near 0.25 V. The rise of the XMG1 current fell to 6.7 %, but
the swing's rise from ff_lv_hot_hr to ff_hv_hot_hr fell only to 3.5 %, because
the NB_LO share remains and the pair adds about 1 % of its own. The fast
corner then spanned 390.4 to 414.6 mV (3.01 %, still above 3 %), the swing at tt fell from 399.4
to 395.1 mV (mix, tt, extracted core), and the quad margin at the picked code
in ``signoff sim signoff/crossings.toml trim`` moved from 73.5 to 76.0 mV at
ff_hv_hot_hr and from 77.1 to 66.8 mV at ff_hv_hot_lr, where the picked code
rose from 6 to 7. The branch cost 12 devices and about 90 uA and was not kept.

10 Bias
=======

trim_bias derives I0 from a constant-gm reference. XMR1 and XMR2, four times
wider with the res_high_po XRR in its source and its body on the source, run
at L = 0.15 um and about 2 uA/um, half the current density of M5 and M6, so
the gm they set follows 1/XRR and with it R_L. A cascoded PMOS mirror (XMRPA,
XMRPB) forces equal branch currents, and the follower XMRF closes its diode a
Vgs above the mirror gate, which leaves room at 1.62 V for the long cascode
XMR2C that holds the drain of XMR2 over supply. A start-up current from PREF
flows through XMCR into XMR1, so the reference can never rest at zero
current, and sets the gate of XMR2C. XMTP copies the reference into XMT (21
DAC units), and both the DAC base (21 units) and the binary fingers (1, 2, 4
and 8 units) mirror XMT. VB is regulated as before: XM7S copies the replica's
XM6R, XMPS mirrors the copy, XMPX returns a sixth of it to X against the DAC
current, and X drives the pass device XMPB.

The failures met on the way are listed below with the runs that found them.
Operating points are stand-alone ngspice runs of the schematic through the
sign-off model header, at code 5, 27 C and 1.8 V unless stated.

* Subtracting a fixed IREF copy from a Widlar current (the first cut)
  multiplied the resistor-corner dependence of I_T by the same factor as its
  temperature slope, and the upper codes at low resistors asked for more
  current than the core carries (trim_range margin -2.00 dB). The
  constant-gm reference has no subtraction.
* The reference's slope over temperature depends little on its degree of
  inversion in this kit. In an earlier state of the circuit the replica
  current rose by 0.18, 0.20, 0.22 and 0.16 %/K for XMR1 widths of 4, 6, 8
  and 12 um, and the reference by 0.13 to 0.15 %/K near weak inversion (64
  and 128 um), where the DIBL offset between XMR1 and XMR2 dilutes the PTAT
  term (operating points at tt, -20 to 85 C). XMR1 is 8 um wide. In the
  finished circuit I0 at tt rises from 0.822 to 1.029 mA between -20 and
  85 C, +0.21 %/K (branch at tt, temp = -20, 27 and 85 C, operating point).
* XMR2C at L = 0.15 um let the drain of XMR2 move 34 mV over supply, and the
  reference current moved 3.3 % from 1.62 to 1.98 V. XMR2C is now 1 um long.
  The start-up device XMSU then ran in triode at 1.62 V, its current moved
  20 % and took the cascode gate with it, so XMCR is wide enough to sit in
  weak inversion. The PMOS cascodes ran with 16 to 33 mV across them, because
  the follower's body effect lifted NB, so XMRF has its body on its source
  and PCAS sits higher (XMPP 16 um wide). The reference now moves 0.85 % over
  supply.
* The follower-closed diodes oscillated in the start-up transient at
  ff_cold, code 15 (NB from 0.81 to 1.67 V, PS from 0.29 to 1.85 V, I0
  6.7 % off its settled value, startup bench). NB and PS are high-impedance
  nodes inside a local loop whose second pole is the mirror gate, and the
  long PMOS mirrors had put about 25 pF on PG. The mirrors are now short
  (L = 1 um in the cascoded reference, 2 um in the sense mirror), the
  followers run at 25 and 100 uA, and XCNB (2 pF) and XCPS (4 pF) make the
  diode nodes dominant. XCPS added a pole to the VB loop, whose phase margin
  at tt fell to 43 degrees, so XCX is 70 um square (about 10 pF).
* The kit's models shift a device's current with its finger count, by a
  different amount at each process corner. A w = 10 um, nf = 2 device against
  a w = 30 um, nf = 6 device at equal bias gives 0.983 of the width ratio at
  ss and 1.013 at ff. The one-third sense copy XM7S (nf = 2 against XM6R,
  nf = 6) therefore put the regulation error at +2.2 % at ss and -1.7 % at ff
  (high resistors). XM7S now equals XM6R, and every ratio of the sense mirror
  and the VC replica is made of repeated instances of one device.
* The sense cascode at L = 0.15 um passed the supply from PS to D7S through
  DIBL (1.5 % of the sense current over supply). XM8S is 1 um long, with its
  gate VCL a long-device Vgs above a diode at the density of XM6R.
* The wide cascode XMPY sets the drain of XMPX near PS. At w = 80 um it sat
  50 mV above PS and the mirror was 1 % low at tt. It is 240 um wide.
* I0 fell 5.9 % from 1.62 to 1.98 V in the transient at tt (branch), while
  the replica current held within 0.5 %. The running LO lifts the on quad
  gate above VDD, so TAILA sat 0.10 to 0.15 V above the replica's TR, and at
  1.62 V the replica device XM5R ran in triode with 66 mV across it. XMQR is
  four times a 1/8 copy of the quad device, and XMQC likewise, so TR sits at
  the mean tail level. I0 now moves +0.31 % over supply at tt (branch).
* The vb_loop bench printed the phase margin of code 0 again when the
  measurement at code 15 failed. Each result now starts from a sentinel and
  is checked, and a missing crossing prints an error and ends the run with a
  non-zero status.

The figures below describe the bias before the held-swing LO buffer was
merged and the core extracted; section 11 gives the merged circuit. The
branch deck named here was removed later (section 5). Every figure below
comes from ``signoff sim signoff/anamix.toml BENCH
--corner CORNER --samples 0`` on the schematic, and those at the crossings
from the same command on signoff/crossings.toml. The branch figures at the
two crossings come from the branch deck under a configuration that holds only
those two corners.

The figures of the finished circuit are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Result
   * - Trim range margin
     - trim_range
     - -0.059 dB (ff/low 7.39 to 9.44 dB, ss/high 9.04 to 11.43 dB)
   * - Gain against code
     - code_sweep, tt
     - 8.29 to 10.77 dB, steps 0.08 to 0.27 dB
   * - Trimmed window
     - trim_window, tt
     - 8.63 to 9.95 dB at code 5 (9.45 dB at 27 C, 1.8 V)
   * - Trimmed window
     - trim_window, ss_hot
     - 8.36 to 9.64 dB at code 2 (9.20 dB)
   * - Trimmed window
     - trim_window, ff_cold
     - 7.76 to 11.21 dB at code 15, out of range (9.93 dB)
   * - Phase margin, codes 0 and 15
     - vb_loop, tt and ff_cold
     - 61.3 to 64.6 deg, 59.8 to 64.0 deg
   * - Phase margin, code 0
     - vb_loop, ss_hot and ss_cold
     - 68.3 deg, 81.4 deg (code 15 has no crossing)
   * - Start-up error, codes 0 and 15
     - startup, every corner
     - within 0.0004 %
   * - I0 over 1.62 to 1.98 V at 27 C
     - branch, tt, ss_hot, ff_cold
     - +0.31 %, -1.01 %, +1.55 %
   * - I0 over 1.62 to 1.98 V at 27 C
     - branch, ss_lv_cold_lr and ff_lv_hot_hr
     - +0.04 %, +0.83 %
   * - Regulation error at the picked code
     - trim, tt, ss_hot, ss_cold, ff_cold
     - +0.02 %, -0.85 %, +1.56 %, +0.67 %
   * - Gain, I0, supply current at code 15
     - mix, tt
     - 9.45 dB, 0.957 mA, 6.27 mA
   * - LO-to-IF isolation, regulation error
     - mix, tt
     - 44.3 dB, +0.02 %

The crossings of signoff/crossings.toml give the results below (trim bench).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Branch error (%)
     - M5 margin (mV)
     - M8 margin (mV)
   * - ff_lv_hot_hr
     - 6
     - 7.53
     - +0.39
     - 158.6
     - 225.0
   * - ff_lv_hot_lr
     - 15
     - 7.76
     - -1.57
     - 3.8
     - 113.6
   * - ss_hv_cold_lr
     - 6
     - 10.59
     - +0.38
     - 288.2
     - 336.9
   * - ss_lv_cold_lr
     - 6
     - 8.99
     - -2.26
     - -34.6
     - 40.2
   * - ff_hv_hot_hr
     - 6
     - 8.11
     - +1.59
     - 532.5
     - 586.1

The loop has 70 to 74 dB of DC gain. The start-up bench ramps VDD and IREF
from 0 V in 1 us and finds I0 within 0.001 % of its settled value at codes 0
and 15 at every corner.

The open cases are listed below. They are listed in signoff/pending.

* The core cannot carry the upper codes at 1.62 V on slow transistors. VB =
  Vgs5 + I0 (R1 + R2) + Vgs6 reaches VDD at about 0.71 mA at ss, high
  resistors, -20 C and about 1.1 mA at 85 C, while code 15 asks for about
  1.0 and 1.3 mA. The loop saturates and has no unity-gain crossing, so
  vb_loop_stability has no figure at code 15 at ss_hot and ss_cold. The same
  saturation leaves a regulation error of +1.56 % at ss_cold and a negative
  M5 margin at ss_lv_cold_lr. Fitting code 15 under VB would need the
  reference at ss, -20 C to give about half of its current at tt, which a
  reference that holds gm cannot do, or a lower VB stack in the core.
* At ff with low resistors the gain stops rising above about 1.3 mA, because
  I0 R_L brings the IF nodes down toward the tails, which follow the on quad
  gate. The IF-only estimate reaches only 9.44 dB at code 15 there, so
  the trim range misses its 0.15 dB margin, and ff_cold and ff_lv_hot_lr trim
  to code 15 and lose 2 dB at 1.62 V and 85 C.
* Over temperature the gain still falls 0.6 to 0.8 dB from 27 to 85 C at tt. I0
  rises by only +0.21 %/K, and the rest of the drop is commutation, which the
  held LO swing of lo_buffer is meant to remove. The goal of 0.12 dB over
  supply and temperature is missed at every corner.
* The steps near the codes that ss/high picks (codes 1 to 3) are 0.23 to
  0.27 dB, over the 0.2 dB of the window budget. A larger base would give smaller
  steps but shrink the trim range further.
* The M5 margin at the picked code is 47.3 mV at ss_hot and 20.9 mV at
  ss_cold (trim bench). The first cut gave -14.8 and 46.9 mV there.

11 Merged circuit on the extracted core
=======================================

With the held LO swing, the constant-gm bias and the drawn core together,
the core is simulated from its C-only extraction in every run of
signoff/anamix.toml and signoff/crossings.toml; the other blocks are
schematic. Two benches had to change for that, because the extraction
renumbers the core's devices:

* The start-up bench read I0 from M5's drain current by its schematic name
  and stopped with "no such device" on the extracted core. It now reads I0
  from the drop across the loads: with the LO pins at rest both devices of
  each quad pair conduct, so the ratio of two drops VDD - (V(IFP_I) +
  V(IFN_I))/2 is the ratio of two I0 values.
* The branch deck probed M5, M6 and M7 by name and was removed. I0 over
  supply became a row (i0_supply): the trim bench runs the picked code at
  1.62 and 1.98 V and the corner's temperature, and reads I0 from M5, found
  by its terminals. It first ran the whole mix deck (50 ns and a supply-current
  run) for each supply; it now runs a 20 ns transient and averages the last
  10 ns, which gave the same 0.700 % at tt in half the time or less.

Side run on the reference: XMR1 and XMR2 at L = 1 um (w = 12 and 48 um) in
place of 0.15 um, tried in a scratch copy, raised I0 at tt, code 4 by a
quarter and left its slope unchanged (+0.19 %/K against +0.20 %/K, a copy of
the mix deck at -20 and 85 C). The change was not kept; attempt 5 under
``doc/attempts`` gives the split of the window's temperature drift.

The crossings of signoff/crossings.toml gave the results below
(``signoff sim signoff/crossings.toml trim lo_loop lo_startup mix`` and
``vb_loop startup``, extracted core).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Port error (dB)
     - Branch (%)
     - M5 / M8 / quad margin (mV)
     - VB regulation (%)
     - I0 over supply (%)
   * - ff_lv_hot_hr
     - 5
     - 7.57
     - 0.43
     - +0.60
     - 166 / 229 / 58
     - -0.81
     - +0.36
   * - ff_lv_hot_lr
     - 10
     - 8.51
     - 0.59
     - -0.55
     - 55 / 144 / 38
     - +0.67
     - +0.72
   * - ss_hv_cold_lr
     - 5
     - 10.54
     - 0.68
     - +0.29
     - 306 / 352 / 247
     - +0.58
     - +9.47
   * - ss_lv_cold_lr
     - 5
     - 9.38
     - 0.68
     - -2.47
     - -27 / 51 / 279
     - +2.44
     - +9.47
   * - ff_hv_hot_hr
     - 5
     - 8.13
     - 0.43
     - +1.80
     - 536 / 586 / 46
     - -3.89
     - +0.36
   * - ff_hv_hot_lr
     - 10
     - 9.13
     - 0.59
     - +1.03
     - 430 / 500 / 26
     - -2.11
     - +0.72

The LO buffer's loop keeps 77.1 to 80.4 degrees and starts within 0 % at
every crossing, the VB loop keeps 57.9 to 71.2 degrees at codes 0 and 15
except at ss_lv_cold_lr, code 15, where VB reaches VDD and the loop has no
unity-gain crossing, and the start-up bench finds I0 at its settled value at
every crossing. At ss with low resistors and -20 C, I0 at 1.62 V is held by
VB at VDD, so I0 over supply reads +9.5 % and the mix bench gives 32.4 dB of
LO-to-IF isolation with no mismatch at 1.62 V (the branch error of -2.5 %
leaks the LO). The VB regulation error of -3.9 % at ff, 1.98 V, 85 C was not
traced in this version.

The first full run of the merged circuit (``signoff run
signoff/anamix.toml``, extracted core) gave a VB regulation error of -4.3 %
at ss_hot and 1.98 V, and I0 fell 2.6 % from 1.62 to 1.98 V there, while the
replica still followed I0 within 0.1 %. Operating points of that run's own
decks showed the cause: the sense mirror XMPS has its drain at PS, a Vgs of
the follower XMLS above PG, and XMPX has its drain at Y, a Vsg of the cascode
XMPY above PG. XMLS had its body on VSS, so PS - PG grew by 63 mV from 1.62
to 1.98 V through the body effect, and Y - PS ran from -13 to -230 mV over
the corners, which the long mirror turned into 1 to 4 % of current. XMLS now
has its body on its source, and each XMPS device has a cascode of the
geometry of XMPY (80/0.5 um) with its gate at PG, so the drains PSI and Y
sit within 5 to 10 mV of each other at every corner and supply (operating
points at tt, ss_hot, ss_cold and ff_cold, 1.62 and 1.98 V). The trim bench
then gave a regulation error of -0.63 to +0.29 % at the four corners and
-0.75 to +0.99 % at the six crossings, and the VB loop's phase margin rose
to 63.8 to 67.1 degrees at tt (``signoff sim signoff/anamix.toml vb_loop
startup`` and ``trim``, ``signoff sim signoff/crossings.toml trim vb_loop
startup``, extracted core).

With the regulation flat, I0 over supply shows the reference's own supply
dependence: +0.70 % at tt, +0.38 % at ss_hot, -0.46 % at ss_cold and
+1.03 % at ff_cold (row i0_supply, limit 1 %), and +2.0 to +2.6 % at the ff,
85 C crossings. The DAC current rises 1.1 % from 1.62 to 1.98 V at ff_cold
(operating point). About a third of that comes from the start-up current
XMSU, which flows into XMR1 and rises 5.5 % with VDD: at L = 4 um in place of
1 um the DAC current rose 0.80 % instead of 1.13 %, but the reference fell
10 %, so the change was not kept. The rest is the drain of XMR2, which moves
3.8 mV. At ss with low resistors and -20 C, I0 at 1.62 V is held by VB at
VDD and rises 8.3 % at 1.98 V.

12 Gain model
=============

The first model took every term from a held quad and the commutation from
the quad's DC switching law over the gate waveform. It read 1.36 to 1.59 dB
above the transistors at every corner, a near-constant factor of 0.84
(attempt 1 under ``doc/attempts``). A schematic run with zero-volt probes
between the input stage and the quad split the factor in two. The running
quad passes less of its tail current to the IF than its DC law says (0.92),
because the tail and gate capacitances charge within each LO transition.
The followers lose 4 % of the IF when the quad runs (0.93 against 0.97),
because they mix the sum product at 4.85 GHz with the 34 mV of 2 LO
common-mode ripple on the IF nodes back to 50 MHz. A 50 MHz current
injected at the IF nodes with the LO running saw the held gain.

The model bench now brings the core's tails out as ports of a copy of the
netlist and runs the quad from lo_buffer with a known 20 uA differential
current at 2.45 GHz in the tails. Commutation and A_if come from that
transient, and Tail is the input stage's Norton current into the tails. The
held states sit about 55 mV lower at the gates than VDD + 0.2 V, so that the
tails stand at the running quad's mean and M5 and M8 see their drain voltage
in use. The bench first used five fixed steps of the tail's own error; at
ss_hot, code 14, three of them left the tails 1.2 mV off and the bench
stopped, so it now takes one such step and one secant step.

The ngspice runs of a scratch copy first gave 9.90 dB for the whole circuit
at tt, 0.5 dB below the bench. The scratch runs lacked the .spiceinit of
sign-off, whose ngbehavior=hsa changes the kit's device parameters; with it
the copy gave 10.41 dB (schematic core) and the bench's terms 10.43 dB.

The first Monte Carlo of the model (``make model-yield``) took its held runs
from a fixture without lo_buffer, while the running fixture kept it. The
kit's mismatch is drawn instance by instance in netlist order, so the
instances after lo_buffer (if_buffer and trim_bias) drew other values in the
held runs: for ss_hot sample 1, NB_IF read 0.76058 V in the held fixture
against 0.76013 V in the running one. The held fixture now keeps lo_buffer
with its outputs on two open nets. Both fixtures, and the mix fixture of the
other benches, then read the same bias voltages to ten digits, so sample N of
the model is the chip of sample N of the trim bench.

The model's first IF response took Commutation and A_if as flat over the IF
band and the IF side from a held .ac run (a differential current into the IF
nodes). It read 978 MHz of bandwidth at tt against 903 MHz from the
if_bandwidth bench, 808 against 734 MHz at ss_hot and 941 against 815 MHz
at ss_cold (model bench at the four corners, extracted core). A scratch copy of the bench's running
deck at tt, with a second tail tone at 3.3 GHz, showed the running quad and
followers losing 2.39 dB from 50 to 900 MHz, where the held run loses
1.93 dB, so the loss sits on the IF side with the quad running. The IF side
now comes from one transient at code 5 in which lo_buffer runs the quad and
twenty 4 uA tones at 2.40 GHz plus each IF frequency are fed into the tails.
The model then reads 900 MHz against 903 MHz at tt, and within 2.3 % at the
other corners.

The port sweep first ran as a separate .ac run at each code. Each .ac run
solves the operating point again, and the sixteen extra solutions cost about
23 s a corner, so the port sweep now replaces the held state's first .ac
run, whose 50 MHz grid holds 2.45 GHz.

13 Third version: low-threshold stage, I0 spread and trim range
===============================================================

M5 to M8 are nfet_01v8_lvt at 240 um, drawn under the lvtn implant, with the
replica of the second low-threshold attempt. The vb_loop, trim and crossing
runs below are on the extracted core, with lo_buffer, if_buffer and trim_bias
as schematics.

The replica was first rebuilt on main from its record alone and picked code 0
at tt (10.01 dB, out of range), where the record gives code 2. The record
keeps XMT at the 25 units that the first low-threshold attempt set, which
its table of changes does not list. With XMT at 25 units the rebuilt change
gave the record's margins at ss_hot and ss_cold to 0.1 mV. The patch beside
the record now holds that change.

The sense pair XM6R and XM7S copied the replica's current through a Vgs near
gm/ID 17, so 4 mV of offset moved I0 by 7.5 % (one sigma of vb_regulation's
replica current over the ten samples of the mix bench at tt, schematic). The
replica's current now leaves XMQR's drain straight into the PMOS diode at
PS, so the loop compares the replica's own current with the DAC current.
PS sits 0.22 V above TR at ff, -20 C, 1.98 V, which keeps XMQR in
saturation.

The rest of the spread was split by rerunning the ten samples with the
mismatch of one block or device group switched off (copies of the kit's
model subcircuits with MC_MM_SWITCH at zero, in the same netlist order, so
that every other device draws the same values). With the sense fixed and a
quarter-size replica, the gain at code 5 spread by 0.26 dB. R1 and R2 took
42 % of the variance (3.9 % of resistance at 4/2.4 um), the replica pair
XM5R and XM6R 26 %, the DAC feed XMTP 12 % and the constant-gm pair and DAC
mirror most of the rest. The LO buffer and IF buffer took less than 1 %.
R1 and R2 are now 12/7.2 um, the replica is half of M5 and M6, XMTP is a
full copy of XMRPA, and XMR1 and XMR2 are 128/0.3 and 512/0.3 um with XRR at
an eighth of its first value. The reference then rises about 0.24 %/K. The
ten samples of the mix bench at tt, code 5 (``signoff sim
signoff/anamix.toml mix --corner tt --samples 10``, extracted core) spread
by 0.19 dB, against 0.30 dB for the rebuilt second attempt on the schematic.
The same split on the extracted core then gives the mirror M6 and M7 34 % of
the variance (gm/ID 17 makes even 240 um devices match to about 2 %), the
constant-gm loop 33 % (of which XMR1 and XMR2 9 %, the PMOS mirrors, the
cascode and the follower of the loop the rest), the loads RL1 and RL2 16 %,
and the VB replica, the sense mirror and the DAC 20 % together. M6 and M7 at
four times the area and wider loads would bring the spread to about
0.15 dB, at the cost of capacitance on G6, D7 and the IF nodes, and are not
drawn.

The ngspice runs of scratch copies at first lacked the sign-off .spiceinit,
as in section 12. Without ngbehavior=hsa the kit's model gives a
single-finger device 12 % less current than a multi-finger one of the same
total width, which made the extracted core look 0.75 dB weaker than the
schematic for that reason. With it the two forms agree, and the 0.75 dB
between the extracted and the schematic core at tt comes from the wiring
and well capacitance, as in section 8 (0.79 dB in the second version).

The mix bench read the replica current of XM6R by its model name. After the
stage moved to nfet_01v8_lvt the saved vector no longer existed, ngspice
returned zero and vb_regulation read -100 %. The deck now names the
low-threshold device, and its ratio follows the 24 sense units.

The two-tone capture of the iip3 bench starts at 130 ns because the VB loop
is kicked when the LO starts. In the first LO period the tails rise by about
94 mV, the gate capacitance of M5 and M8 couples 0.8 mV onto VB and 1.7 mV
onto VC, and X, VB, VC and I0 return as a nearly critically damped pair of
poles set by XCX and XCB, with a decay time constant of 21 ns at tt and
17 ns at ff_cold (copies of the two-tone decks of ``signoff sim
signoff/anamix.toml iip3 --corner tt`` and ``--corner ff_cold`` on the
schematic, with the bias nodes saved). The loop starts within 1 uV of its
running value, NB_LO, NB_IF, the LO buffer's loop and the gate coupling
settle within about 6 ns, and a static shift of the same size moves the IM3
products by only 0.05 %. While it decays, though, the fundamentals carry a
slow gain drift, and the IM3 bins moved 3 to 7 % between 50 to 90 and 90 to
130 ns. With X held at its own operating point until 30 ns the bins agreed
within 0.6 %. The bench keeps the late capture, since the hold would probe
an internal node of trim_bias.

14 Drift over supply and temperature
====================================

The drift_split bench (``make drift-split``) trims at 27 C and 1.8 V, runs
the picked code at every pair of 1.62, 1.8 and 1.98 V and -20, 27 and 85 C,
and splits the gain into Gin, Tail, Commutation, R_L and A_if. The record of
the window's sixth attempt gives its figures and doc/drift_split.csv the
whole split.

At tt the gain rose 0.20 to 0.27 dB from 1.62 to 1.98 V. About 0.1 dB of
that came through the LO swing (+3.6 %) and the follower gain, because
PREF's current rose 5 % through the drain of XMNP and every copy of PREF
followed it. A cascode on XMNP with its gate at NCAS cured that, but
bias_startup (``signoff sim signoff/anamix.toml startup --corner tt``) then
read -100 % at both codes. NCAS is made from PREF's own current, so the
circuit rested at zero after the supply ramp. XMSN0 to XMSN3 now keep NCAS
off zero. A gate on IREF instead left XMNP at 0.1 V, in triode, and cut
NB_LO by 21 %. The NB_LO copy in lo_buffer and the follower sinks were then
made longer, since their drain voltages follow VDD. The rise is now 0.16 to
0.23 dB, of which Tail is the largest share. In a scratch copy of the tt runs
of ``make drift-split`` at 85 C, holding the quad gates and XMQR's gate at
1.62 V while VDD went to 1.98 V took only a quarter of the Tail share, so its
cause is still open.

Widening the constant-gm pair six times at the same current moved it near
weak inversion and raised the slope of I0 from 0.22 to 0.25 %/K in the
running circuit. An op of the pair four times wider settled at a tenth of
the current, so the start-up of the wide pair was checked with bias_startup
at tt, ss_cold and ff_cold, and the CI run meets bias_startup and
crossing_bias_startup at every corner and crossing. The trimmed gain at tt now moves +0.18 and
-0.43 dB at -20 and 85 C. The commutation term dominates at both ends,
because the quad's overdrive grows with temperature while the swing is held.
In scratch copies of the ff_lv_hot_hr runs at 1.8 V, a quad gate level
100 mV under VDD gave back only 0.03 dB of the loss from 27 to 85 C, and
8.6 % more swing gave back 0.13 dB at 85 C.

15 Fourth version: LO level, LO edge and bench repairs
======================================================

*LO level at the pins.* The benches drove the LO pins with trapezoids of
150 mV a side through 50 ohm and 330 fF, and the pins saw 492 mV peak to peak
differential (fundamental 578 mV) instead of the 600 mV of the
specification, because the coupling capacitor and the buffer's input
capacitance divide the EMF. The EMF is now a parameter of
benches/lo_drive.spice, which every transient bench includes, and the mix
bench prints the level at the pins (lo_pin_pp_mv, and the fundamental as
lo_pin_fund_pp_mv). With the LO buffer of this version, 222 mV a side gives
598 mV peak to peak at tt (``signoff sim signoff/anamix.toml mix --corner
tt``). On the previous buffer the corrected level raised the gate swing
from 396.5 to 422 mV and the gain at code 5 from 9.79 to 9.92 dB.

*LO offset.* Each LO pin had its own divider, so the dividers' mismatch set
the difference of the pins' levels. The corners have no mismatch and read
no offset, while the ten mismatch samples of the mix bench at tt read -10.8
to +1.0 mV against the row's 5 mV. Both pins are now biased from VCMR, the
common-mode replica, through resistors that carry no DC current, so their
mismatch gives no offset. VCMR has 0.8 pF against the pins' common-mode
ripple. The row is judged over the ten samples.

*S11 with the LO at rest.* The S11 deck held the quad gates with ideal
sources through 50 ohm, on nodes between lo_buffer and switching_quad. It now
terminates the LO pins in the 50 ohm and 330 fF of the LO source at rest, so
the operating point leaves the quad at its crossing with both gates at their
own level. At tt, code 5 and 2.45 GHz it reads -15.84 dB, and the mix bench's
running-LO figure from the pin voltage and the source current
(s11_running_db) reads -15.84 dB in the same state of the cells. The worst
figure at tt moved from -14.39 to -14.66 dB (code 15).

*A capture with fewer vectors.* When the mix capture gained two vectors, a
test that wrote five vectors with their scales (ten columns) passed a reader
that expected nine vectors, because ten columns also fit nine vectors on a
shared scale. The reader now refuses a file whose even columns all equal the
first, which is what a file with a scale before every vector looks like.

*Perimeters.* The kit's MOSFET models set permod = 1, under which the drain
and source perimeters include the gate edge. Most multi-finger devices gave
them without it (M5 had pd = 13.92 um at W = 240 um), so the model set their
sidewall to zero. Every cell now gives the inclusive form, as if_buffer
already did.

*Load units.* RL1 and RL2 are each two units of w = 2 um drawn A B B A
between dummies. Two units in parallel read 331.6 ohm at tt, 0.9 % below one
unit of w = 4 um, because the kit widens each head by 0.16 um, and the gain at
code 5 fell by 0.06 dB.

*Settling after the LO start.* When the LO starts, the quad tails rise about
94 mV and kick VB through the gate capacitance of M5. I0 came back within
0.1 % of its running value only after 14 ns at tt and 37 ns at ff_cold, while
the benches averaged I0 from 10 ns and the supply current from 4 ns, and the
iip3 bench waited until 130 ns. The VB loop is now faster: XCX is 30/30 um
(about 1.9 pF) instead of 70/70 um, the pass device XMPB is 800 um wide and
feeds a quarter stack instead of an eighth. The faster loop also exposed
the follower loop through PS and PG, and section 16 gives the loop figures
and settling times of the circuit as it stands. I0 is now averaged from 20
to 30 ns and the supply current
over eight whole LO periods from 8.33 ns, and the iip3 capture runs from 50
to 130 ns, where the IM3 bins move by at most 0.15 % between successive 40 ns
windows.

*Noise bench holds.* With both LO pins biased from VCMR, the noise bench's
held states missed their levels by 115 mV at tt (``signoff run
signoff/anamix.toml``, noise bench, state 0), because it set each held node
from its own resistance alone, and a current into one pin now moves the
other through VCMR. The bench now probes each held node in turn and solves
the whole resistance matrix for the hold currents.

*LO edge.* The commutation split of the window's seventh attempt showed most
of the commutation term's drift to depend on the LO period, and the edge at
the quad gates to slow 7 to 12 % from 27 to 85 C. The LO buffer now has half
the load (eight units) and 1.65 times the tail (3.3 mA), with a pair twice as
wide. The slope at the crossing rose 12 to 52 % and now falls at most 4.3 %
hot, and the temperature term fell by 0.04 to 0.19 dB at the window's four
cases. The supply current at code 15 rose from 7.49 to 8.83 mA at tt, with
the faster VB loop's load stack. The swing at the gates is 417.5 mV at tt but
moves more with the corner than before, from 397.9 mV at ff_cold to
439.8 mV at ss_hot (mix bench of the CI run of 75a4790).

*Quad gate level.* The replica that would lower the quad gates below VDD is
not yet needed. With the faster edge the on gate's peak fell from 2011 to
1988 mV at tt, and the quad keeps 107.9 mV or more at every crossing (row
crossing_margin_quad, ff_hv_hot_lr, against 72.6 mV before) and 163 mV or
more at the corners (row headroom_quad, ss_hot), above the 100 mV at which
the replica is planned. M5 keeps 75.1 mV at ss_lv_cold_lr. A swing that
rises with temperature will raise the on gate's peak, and the replica comes
with it.

16 Follower loop of the VB replica
==================================

The follower XMLS closes a loop inside the VB loop. PS drives PG a Vgs
lower, PG is the gate of the sense mirror XMPS and of its cascodes, and the
mirror returns its current to PS. XCPS makes PS the dominant node and XRPS,
in series with it, adds a zero. Above the zero the loop gain is gm of XMPS
times XRPS, and the follower's pole at PG, which drives the gates of about
fifty mirror and cascode devices, sets the unity crossing.

With XRPS at 2.1 kohm and XCPS at 4.1 pF that gain was about 6 at tt. The
loop crossed unity near 100 MHz and kept 15.3 degrees of phase margin and
1.7 dB of gain margin at ss_cold, and 32 degrees at tt. The vb_loop bench
opens the outer loop at XRG, where the follower loop stays closed, so no row
saw it. The follower_loop bench now opens it at the gate of XMLS by double
injection across XRLS, at codes 0 and 15, and its row asks
for 45 degrees at every corner and crossing. XRPS is 0.7 kohm, for a gain of
about 2 at tt, and XCPS is 16.3 pF, which keeps the zero at 14 MHz under the
crossing.

The table below gives both loops at codes 0 and 15, on the schematic of
trim_bias with the core extracted, from ``signoff sim signoff/anamix.toml
follower_loop vb_loop`` at the four corners and ``signoff sim
signoff/crossings.toml follower_loop vb_loop`` at the six crossings, on
commit 241f4e0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners
     - Crossings
   * - Follower loop, phase margin
     - 63.8 (ff_cold) to 79.5 deg
     - 55.4 (ff_hv_hot_lr) to 72.2 deg
   * - Follower loop, gain margin
     - 10.7 (ss_cold) to 13.4 dB
     - 12.7 to 15.0 dB
   * - Follower loop, unity crossing
     - 18.6 to 46.5 MHz
     - 18.8 to 42.3 MHz
   * - VB loop, phase margin
     - 55.5 (ff_cold) to 61.7 deg
     - 53.2 (ff_hv_hot_lr) to 66.4 deg
   * - VB loop, gain margin
     - 13.2 to 17.5 dB
     - 13.0 to 17.5 dB
   * - VB loop, unity crossing
     - 6.9 to 15.6 MHz
     - 6.7 to 16.0 MHz

Over the ten mismatch samples at ss_cold (``--samples 10``) the follower
loop keeps 75.8 degrees and 10.1 dB or more. The settling after the LO start
was read from transients of the mix fixture at codes 5 and 15 with no RF
tone, in a scratch command bench run through ``signoff sim`` at the four
corners and not kept. The LO-period mean of the M5 current comes back within
0.1 % of its mean over 40 to 50 ns after 8.8 ns at tt, 24.2 ns at ff_cold,
12.1 ns at ss_cold and 11.3 ns at ss_hot at code 5, and at ff_cold it
undershoots by 0.13 %. Its mean over the trim bench's window of 20 to 30 ns
lies within 0.094 % of the running value at each of the four corners, and
the settling row reads 0.005 dB or less (mix bench, four corners).

