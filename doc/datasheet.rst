anamix datasheet
================

1 Description
-------------

anamix is a 2.4 GHz down-conversion Gilbert micromixer macro on SKY130 at 1.8 V.
A class-AB micromixer input stage converts the single-ended RF voltage into two
equal and opposite currents and presents a resistive 50 ohm match. A
double-balanced NMOS quad, switched by a buffered LO, commutates them into
res_high_po loads, and NMOS source followers drive the differential IF. The
input stage uses low-threshold devices, so that its gate bias VB stays under
VDD at 1.62 V on slow silicon. A 4-bit trim DAC sets the input-stage current
through a regulated replica, and so the gain. The code is picked once, at
test, for 9.5 dB.

::

   RF --> rf_input --> switching_quad + RL1, RL2 --> if_buffer --> IF_P, IF_N
             ^ VB, VC        ^ LOP_I, LON_I
   IREF, TRIM[3:0] --> trim_bias      LO_P, LO_N --> lo_buffer

anamix has no logic. The trim bits are pins driven by the chip, so there is no
logic bench, no OpenROAD flow and no logic fault.

2 Pins
------

The pins of the macro are listed below.

========== ========= ===================================================
Pin        Direction Description
========== ========= ===================================================
RF         input     RF voltage, DC-coupled at the input stage's own level, which follows the trim code and the corner. Couple the source in through a capacitor
LO_P, LO_N input     balanced LO, 600 mV peak-to-peak differential, self-biased at two thirds of VDD
IF_P, IF_N output    differential IF, about 0.78 V common mode
IREF       input     50 uA reference current, constant over temperature
TRIM0..3   input     trim code, CMOS levels, TRIM3 is the MSB
VDD, VSS   supply    1.62 to 1.98 V
========== ========= ===================================================

3 Operating conditions
----------------------

The macro is specified over the conditions below.

=============== =========================================
Quantity        Range
=============== =========================================
Supply          1.62 to 1.98 V
Temperature     -20 to 85 C
RF              2.45 GHz, -30 dBm per tone for linearity
LO              2.40 GHz, 600 mV peak-to-peak differential
IF load         1 pF in parallel with 10 kohm on each output
=============== =========================================

4 Test conditions
-----------------

Every figure comes from ngspice runs of the testbenches in ``benches/``,
started by ``signoff``, under the conditions below.

=================== ===========================================================
Condition           Value
=================== ===========================================================
RF source           50 ohm through 10 pF to the RF pin (100 pF in the S11 bench)
RF tones            2.45 GHz; 2.45 and 2.475 GHz at -30 dBm each for IIP3
LO source           two trapezoids of +-222 mV EMF at 2.40 GHz with 50 ps
                    edges, each through 50 ohm and 330 fF, for 600 mV
                    peak-to-peak differential at the LO pins (598 mV at tt,
                    594 to 604 mV over the corners and crossings run)
IF load             1 pF in parallel with 10 kohm on each output
IREF                50 uA from VDD
Trim pins           VDD or 0 V through 1 kohm
Corners             tt (1.8 V, 27 C); ss_hot (1.62 V, 85 C) and ss_cold
                    (1.62 V, -20 C) with high resistors and capacitors;
                    ff_cold (1.98 V, -20 C) with low resistors and capacitors
Crossings           ff at 1.62 and 1.98 V, 85 C, with high and low resistors;
                    ss at 1.62 and 1.98 V, -20 C, with low resistors
                    (``signoff/crossings.toml``)
Mismatch            ten fixed-seed samples (seeds 1 to 10)
Netlists            mixer_core extracted (capacitance only); lo_buffer,
                    if_buffer and trim_bias as schematics with junction areas
                    and estimated wire loads
=================== ===========================================================

The gain is read from one IF period (10 to 30 ns) after the LO buffer
settles, and the two-tone products from 50 to 130 ns, after the bias and LO
loops settle. The mix bench prints the LO level at the pins as
lo_pin_pp_mv. The S11 bench terminates the LO pins in the LO source at rest,
so the AC-coupled quad gates sit at their crossing, and the mix bench gives
the running-LO S11 at 2.45 GHz as a cross-check (-15.84 dB against
-15.84 dB at tt, code 5). The .noise runs hold the quad in its states by DC
currents into the LO pins and the quad gates, since the gates carry no DC
level from the pins.

5 Electrical characteristics
----------------------------

The table gives the worst figure over the sign-off corners (tt 1.8 V 27 C;
ss 1.62 V 85 C and -20 C with high resistors; ff 1.98 V -20 C with low
resistors), with the core extracted (capacitance only) and lo_buffer,
if_buffer and trim_bias as schematics. Every figure comes from the
`signoff run signoff/anamix.toml` of one CI run (`bash .ci/run` on a clean
clone of commit 75a4790), the model's agreement from the model bench and the
noise figure from the noise bench of that run. The gain, offset and spread
after trim at each process corner and over the mismatch samples are given in
section 6, and the drift after trim in section 6.1.

======================== =========== =================== ============= ==============
Row                      Limit       Worst (corner)      Typical (tt)  Status
======================== =========== =================== ============= ==============
Conversion gain          >= 8 dB     8.75 dB (ss_hot)    9.62 dB       met
Trimmed gain window      9.5 +- 1 dB 8.75 to 10.60 dB    9.21 to 9.80  missed
S11, 0.4 to 2.5 GHz      <= -9 dB    -12.18 dB (ff_cold) -14.66 dB     met
IIP3, -30 dBm per tone   >= -10 dBm  -2.73 dBm (ss_cold) -1.79 dBm     met
IF 3 dB bandwidth        >= 200 MHz  711 MHz (ss_hot)    866 MHz       met
Low-voltage yield        >= 7 dB     8.44 dB (sample 6)  (ss_hot only) met
Supply current, code 15  <= 13 mA    8.83 mA             8.83 mA       met
Gain at code 5           >= 8 dB     10.12 dB            10.12 dB      met
Gain at code 5, corners  >= 6 dB     9.28 dB (ss_hot)    10.12 dB      met
VB loop phase margin     >= 45 deg   55.5 deg (ff_cold)  56.5 deg      met
Follower phase margin    >= 45 deg   63.8 deg (ff_cold)  69.7 deg      met
Bias start-up            +- 2 %      0.00 %              0.00 %        met
Model against circuit    <= 0.5 dB   0.11 dB (ss_cold)   0.07 dB       met
DSB noise figure (est.)  <= 14 dB    14.27 dB (ss_hot)   13.57 dB      stretch, missed
LO-IF isolation, samples >= 40 dB    37.43 dB (sample 2) 49.44 dB      stretch, missed
======================== =========== =================== ============= ==============

The two loop rows come from ``signoff sim signoff/anamix.toml vb_loop
follower_loop`` on commit 241f4e0, whose trim_bias has a smaller XRPS and a
larger XCPS than the cells of that CI run. The follower loop is the VB
replica's inner loop through PS and PG, opened at the gate of XMLS. At the six
crossings the VB loop keeps 53.2 degrees and the follower loop 55.4 degrees or
more, and their gain margins are 13.0 and 10.7 dB or more over the corners and
crossings.

The gain rows read the differential IF amplitude over the RF pin amplitude.
The low-voltage yield row holds each of the ten fixed-seed mismatch samples,
trimmed at 27 C and 1.8 V, at 1.62 V, slow silicon and 85 C; the model's
Monte Carlo of section 7.2 carries it further. The project's own rows from the
design review (headroom, regulation, supply dependence, offsets, settling,
trim range and step, LO loop) are in signoff/anamix.toml, and those not met
are listed in section 10.

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The noise of the input stage and of the bias network is taken
at the two sidebands (2.35 and 2.45 GHz) and, at one ninth of the weight, at
the bands around three times the LO, because the running quad chops the bias
network's low-frequency noise away from the IF. The noise of the quad, the
loads, the followers and the LO buffer is taken at 50 MHz from held quad
states, including states within the LO transition, each weighted by the time
the LO spends there. At tt the estimate is 13.57 dB.

The IM3 products do not grow at 3 dB/dB. Over -45 to -30 dBm per tone the
fitted slopes are 2.29 to 2.65 (`make im3-slope`, tt and ff_cold, extracted
core), and the IIP3 read at -45 dBm is 3 to 5 dB lower than at -30 dBm
(worst -7.85 dBm, ff_cold, lower product). At ss_cold the same run gives no
slope, because the upper product at -45 dBm lies within ten times its
numerical floor. The two-tone plan places the f2 - f1 beat on the lower IM3
product and twice the first IF tone on the upper one, so second-order
products can reach both bins. The model's IIP3 from the held input stage's
static transfer is 3.6 dBm at tt (2.6 to 4.1 dBm over the corners), so the
input stage's own third-order term does not set the measured IIP3.

6 Trim
------

The tester applies one -30 dBm tone at 2.45 GHz at 27 C and 1.8 V, reads the IF
amplitude against the source EMF, refers it to the port with the characterised
port factor of each code, and bisects for the code nearest 9.5 dB with both
neighbours read. Codes 0 and 15 raise an out-of-range flag.

The procedure was run on the transistors (`make production-trim`, extracted
core) at each process corner and on the ten fixed-seed mismatch samples (seeds
1 to 10) at tt and ss_hot, on the cells of commit 31d1629. It has not been
rerun on the faster LO edge, with which the CI run of section 5 picks code 3
at tt and ss_hot and code 5 at ff_cold (9.62, 9.12 and 10.26 dB at 27 C and
1.8 V). The results are in doc/production_trim.csv.

=================== ====== ================ ====================
Corner              Code   Port gain        Offset from 9.5 dB
=================== ====== ================ ====================
tt                  4      9.568 dB         +0.068 dB
ss, high resistors  3      8.939 dB         -0.561 dB
ff, low resistors   7      10.251 dB        +0.751 dB
=================== ====== ================ ====================

Every sample trims within the range. The table gives each sample's code and
trimmed port gain.

====== =============== ===============
Sample tt              ss_hot
====== =============== ===============
1      6, 9.594 dB     5, 9.003 dB
2      4, 9.611 dB     3, 9.017 dB
3      3, 9.463 dB     3, 9.082 dB
4      4, 9.526 dB     3, 8.847 dB
5      5, 9.719 dB     4, 9.150 dB
6      4, 9.473 dB     3, 8.862 dB
7      4, 9.482 dB     3, 8.801 dB
8      4, 9.563 dB     3, 8.936 dB
9      4, 9.522 dB     4, 9.176 dB
10     3, 9.398 dB     3, 9.009 dB
====== =============== ===============

Over the samples the trimmed gain is 9.535 dB mean, 0.091 dB standard
deviation and 0.321 dB spread at tt, and 8.988 dB, 0.127 dB and 0.375 dB at
ss_hot. The offset at ss and ff is the IF-only trim's error (section 10).

The DAC is a base of 21 units plus binary 1, 2, 4 and 8 units, mirrored from
a 161-unit reference. The gain at a fixed code spreads over the ten samples by
0.196 dB (sample sigma at code 5, 9.76 to 10.30 dB, from ``signoff sim
signoff/anamix.toml mix --corner tt --samples 10`` on commit 241f4e0), and
codes 0 and 15 bracket 9.5 dB at every transistor and resistor crossing with
0.75 dB or more to spare (row trim_range, worst at code 0 at ff with high
resistors). The steps run from 0.33 dB between codes 0 and 1 to 0.12 dB
between codes 14 and 15 at tt, and are 0.23 to 0.28 dB next to the codes
that the corners pick (CI run of section 5).

6.1 Drift after trim
~~~~~~~~~~~~~~~~~~~~

`make drift-split` trims at 27 C and 1.8 V and then runs the picked code over
1.62 to 1.98 V and -20 to 85 C, with the gain split into the terms of
section 7 (extracted core, commit 4828ca9, results in doc/drift_split.csv).
At tt, code 3, the gain moves +0.11 dB at -20 C and -0.31 dB at 85 C against
27 C at 1.8 V, and rises 0.15 to 0.21 dB from 1.62 to 1.98 V. The table gives the trimmed gain at the window's four worst
cases, each trimmed at its own transistor and resistor corner, as the sum of
the trim's error, its half step, the supply term (against 1.8 V) and the
temperature term (against 27 C).

============================== ====== ======== ========= ====== =========== ========
Case (run)                     Code   Trim     Half step Supply Temperature Gain
============================== ====== ======== ========= ====== =========== ========
ss, low R, 1.98 V, -20 C       5      +0.52    +0.09     +0.06  +0.09       10.25 dB
(ss_hv_cold_lr)
ff, low R, 1.98 V, -20 C       5      +0.74    +0.02     +0.10  +0.24       10.60 dB
(ff_cold)
ss, high R, 1.62 V, 85 C       3      -0.52    +0.15     -0.09  -0.28       8.76 dB
(ss_hot)
ff, high R, 1.62 V, 85 C       2      -0.32    -0.11     -0.14  -0.45       8.49 dB
(ff_lv_hot_hr)
============================== ====== ======== ========= ====== =========== ========

The terms are in dB. The temperature term is still mostly commutation (+0.10
to +0.18 dB cold, -0.17 to -0.30 dB hot). The seventh attempt at the window
(doc/attempts) split it with a run at a fifth of the RF and LO frequencies,
where it shrinks to a fifth to a third, and made the LO edge faster, which
cut the temperature term by 0.04 to 0.19 dB at the four cases against the
sixth attempt. The CI run of
section 5, with the faster VB loop of the same version, gives the same
window within 0.01 dB.

7 Model
-------

anamix/model.py computes the conversion gain from the RF pin to the IF pins as

   G = Gin x Tail x (2/pi) x Commutation x R_L x A_if

from block runs that the model bench makes at the corner in question, with
the core extracted. Gin is 1/R_in of the RF port. Tail is the share of the
port current that the input stage delivers into the quad's tails as a
Norton current, from two held .ac runs at 2.45 GHz (the tail voltage driven
from the pin over the tail voltage driven by a differential tail current).
R_L is the differential IF node impedance at 50 MHz. Commutation and A_if
come from a transient in which lo_buffer drives the quad while a known 20 uA
differential current at 2.45 GHz is fed into the tails: Commutation is the IF
node amplitude over (2/pi) x 20 uA x R_L, and A_if the IF output over the IF
node. The held quad's gates are lowered until its tails stand at the running
quad's mean level, so that the input stage sees its drain voltage in use. The
terms at code 5 and the model's error against the whole circuit at code 5 are
given in the table below, from the model bench of the sign-off run of
section 5 (extracted core).

======== ====== ===== =========== ======= ===== ========= ============ =====
Corner   R_in   Tail  Commutation R_L     A_if  Model     Transistors  Error
======== ====== ===== =========== ======= ===== ========= ============ =====
tt       40.3   0.774 0.848       331.1   0.941 10.19 dB  10.12 dB     0.07
ss_hot   46.5   0.722 0.827       383.2   0.940 9.39 dB   9.28 dB      0.10
ss_cold  44.6   0.730 0.854       368.2   0.943 9.80 dB   9.69 dB      0.11
ff_cold  34.8   0.819 0.854       280.8   0.947 10.64 dB  10.60 dB     0.05
======== ====== ===== =========== ======= ===== ========= ============ =====

R_in and R_L are in ohm and the error in dB. The quad's DC switching law over
the same gate waveform gives a quasi-static commutation of 0.98 to 0.99; the
running quad passes 0.85 to 0.87 of that, because its tail and gate
capacitances charge within each LO transition. The held followers give an
A_if of 0.967 to 0.971; with the quad running they lose about 3 % more, because
they mix the sum product at 4.85 GHz with the common-mode ripple at twice the
LO on the IF nodes back to the IF. doc/gain_code.png shows the model's
16-code sweep at each corner.

The same bench reads the LO feedthrough at the IF with no mismatch (48.9 dB
isolation at tt, 50.2 dB at ss_hot, 51.1 dB at ss_cold and 52.4 dB at
ff_cold) and the third-order term of the held input stage's static transfer.

7.1 Port and IF response
~~~~~~~~~~~~~~~~~~~~~~~~

The model also carries the RF port and the IF response. The port impedance
from the held .ac run, 0.4 to 2.5 GHz in 50 MHz steps at every code, becomes
a one-port network (scikit-rf) whose largest S11 over the band and the codes
is the model's S11. The IF response is taken on the 50 MHz grid of the
if_bandwidth bench as ::

   G(f) = G x |Y_tail(f_LO + f) / Y_tail(f_RF)| x |H_run(f) / H_run(f_IF)|

where Y_tail is the input stage's Norton current into the tails per pin volt
(held .ac runs) and H_run the IF output per tail current with lo_buffer
running the quad. H_run comes from one transient at code 5 with 4 uA tones in
the tails at 2.40 GHz plus each IF frequency, so it holds Commutation, R_L and
A_if against frequency. The table compares the model with the s11 and
if_bandwidth benches at each corner, all from the sign-off run of section 5.

======== ====================== ====================== ============== ==============
Corner   S11, model (code)      S11, transistors       IF 3 dB, model IF 3 dB,
                                (code)                                transistors
======== ====================== ====================== ============== ==============
tt       -14.48 dB (15)         -14.66 dB (15)         867 MHz        866 MHz
ss_hot   -14.27 dB (0)          -14.05 dB (0)          716 MHz        711 MHz
ss_cold  -14.29 dB (0)          -13.92 dB (0)          808 MHz        795 MHz
ff_cold  -12.01 dB (15)         -12.18 dB (15)         >= 1000 MHz    >= 1000 MHz
======== ====================== ====================== ============== ==============

The model holds the quad in one state for the port, while the s11 bench
leaves it at its crossing with the LO source at rest. The two agree within
0.37 dB, and the bandwidths within 1.6 %. At ff_cold both IF responses stay within 3 dB up to
the last tone at 1 GHz, so both figures there are lower bounds. doc/s11.png
and doc/if_response.png draw the model's curves dashed over the
transistors'.

7.2 Monte Carlo
~~~~~~~~~~~~~~~

The model carries the trim range, the low-voltage yield and the LO
feedthrough over mismatch further than the ten fixed-seed samples of
sign-off (`make model-yield`, extracted core, results in
doc/model_yield.csv). The model_yield bench makes the model's block runs on
each of the ten mismatch samples at tt, ss_hot and ff_cold twice, at the
tester's 27 C and 1.8 V and at the corner's own supply and temperature.
tools/model_yield.py then draws 2000 parts at each corner, each the mean of
the samples' log terms plus a Gaussian combination of their deviations, so
every term keeps the correlation across codes and conditions that the
samples show. Each part is trimmed by the production procedure on the
model's tester reading, and its gain in use is read at the picked code. With
ten samples the covariance has rank nine at most, and its scale is known only
as well as a ten-sample estimate allows.

Every run of a sample draws the same mismatch (the fixtures keep every
instance in the same order), so sample N of the model is the chip of sample N
of the trim and mix benches. The table below compares them, the transistors
from the sign-off run of section 5.

============================== ============================== ===========================
Figure                         Model                          Transistors (same chips)
============================== ============================== ===========================
Trimmed gain, ss_hot, samples  8.62 to 8.85 dB                8.34 to 8.67 dB
Picked code, ss_hot, samples   3 to 5, the same as the        3 to 5
                               transistors or one above
LO-IF isolation, tt, samples   36.47 dB lowest                36.62 to 47.81 dB
============================== ============================== ===========================

On the same sample the model reads the trimmed gain 0.12 to 0.45 dB above
the transistors, in line with its 0.15 dB error at ss_hot and the code it
picks one above in three samples (the largest differences).

The Monte Carlo of 2000 parts at each corner, trimmed at 27 C and 1.8 V and
read at the corner's own supply and temperature, gives the figures below. No
part at any of the three corners runs out of the trim range.

============================================ =========== =========== ===========
Figure                                       tt          ss_hot      ff_cold
============================================ =========== =========== ===========
Trimmed gain, mean                           9.75 dB     8.74 dB     10.78 dB
Trimmed gain, sigma                          0.075 dB    0.080 dB    0.066 dB
Trimmed gain, lowest and highest             9.54, 9.95  8.53, 8.94  10.58, 10.98
Parts at 7 dB or more                        100 %       100 %       100 %
Parts within 8.5 to 10.5 dB                  100 %       100 %       0 %
Parts out of the trim range                  0 %         0 %         0 %
============================================ =========== =========== ===========

ff_cold is read at 1.98 V and -20 C, where the trimmed gain stands above the
window on the transistors as well (10.66 dB, section 6.1). At ss_hot the
model reads the parts about 0.3 dB above the transistors (8.45 dB at 1.62 V
and 85 C on the nominal chip), so its 100 % there is not a yield of the
transistors.

The LO feedthrough is modelled as its value with no mismatch plus its
sensitivity to a DC imbalance of the tail currents, which the bench measures
with a 10 uA imbalance, times an equivalent imbalance. Each sample's own
feedthrough at tt fits such an imbalance with 0.06 % of its deviation left
over; the samples give a spread of 20.1 uA. Over 2000 parts the isolation at
tt has a median of 42.4 dB and a first percentile of 33.7 dB, and 69.7 % of
the parts reach 40 dB.

8 Drawn core
------------

mixer_core (input stage, quad, loads and bias capacitors) is drawn by
cells/layout/mixer_core.py and passes DRC, LVS and extraction in
`signoff run signoff/mixer_core.toml`. M5 to M8 are nfet_01v8_lvt under the
lvtn implant, M5 and M8 each in a deep n-well with the body on the source,
and M6 and M7 in one common-centroid row with a dummy at each end. R1 and R2
are 12/7.2 um res_generic_po, stacked beside M5. The quad and the loads use
nfet_01v8 and res_high_po. The core's area is 11187 um2, most of it the two
bypass capacitors. The layout plot is doc/mixer_core_layout.png.

9 Plots
-------

The plots are made by tools/plots.py from the runs named in their captions,
each with the extracted core, all from `make plots` on the netlists of
commit 31d1629. doc/gain_code.png (the model's gain against trim code at
each corner, with the whole circuit at code 5), doc/s11.png (S11 against
frequency) and doc/if_response.png (IF response), the last two with the
model's curves dashed, are drawn from its model, s11 and if_bandwidth runs,
which give the same figures as the CI run of section 5. doc/gain_window.png
(trimmed gain against temperature at 1.62 and 1.98 V) is drawn from its
window sweep. doc/mixer_core_layout.png is the drawn low-threshold core,
rendered by `make layout-png`.

10 Known limits
---------------

Every row that is not met is listed with its best figure and reason in
signoff/pending, which every CI run prints. They are summarised below, with
the records of the attempts made at each under doc/attempts. Figures are from
the extracted core unless the record says otherwise.

============================ =========================== ===================================== ========
Row                          Worst figure (limit)        Reason                                Attempts
============================ =========================== ===================================== ========
trimmed_gain_window          10.60 dB ff_cold (8.5 to    the temperature term exceeds its      7
                             10.5 dB)                    share cold at ff with low resistors
                                                         (commutation), and the IF-only trim
                                                         is 0.74 dB off there
trim_port_error              0.74 dB ff_cold (0.6 dB)    R_in follows R_L at a trimmed gain    none of
                                                                                               its own
crossing_gain                8.48 dB ff_lv_hot_hr (8.5   gain falls 0.45 dB from 27 to 85 C    none of
                             to 10.5 dB)                 at ff with high resistors             its own
============================ =========================== ===================================== ========

The row trim_port_error is a term of the window's budget and crossing_gain at
ff_lv_hot_hr one of its cases, and the window's sixth and seventh attempts
measured and analysed both. Neither row has an attempt of its own.
The wider input stage, both low-threshold input stages and the first attempt
at i0_supply also read crossing_gain at some crossings, but none of them
aimed at it.

The targets without a row of their own are listed in signoff/pending too:
the LO swing held within 3 % (-4.7 % at ff_cold and +5.3 % at ss_hot with the
faster LO edge), a DAC step of 0.2 dB next to the picked codes (0.23 to
0.28 dB, one attempt), and a gain spread at a fixed code of about 0.15 dB
(0.196 dB). The quad gate replica of the third version's plan is not built.
With the faster LO edge the quad keeps at least 108.4 mV of margin at every
crossing and 163 mV at the corners, above the 100 mV under which the plan
builds the replica, so it comes with a swing that rises with temperature. The
stretch rows (noise figure and LO isolation over mismatch) and the tool item
on core_s11 are explained there. The drawn core covers 11187 um2.
