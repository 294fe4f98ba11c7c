anamix datasheet
================

1 Description
-------------

anamix is a 2.4 GHz down-conversion Gilbert micromixer macro on SKY130 at 1.8 V.
A class-AB micromixer input stage converts the single-ended RF voltage into two
equal and opposite currents and presents a resistive 50 ohm match. A
double-balanced NMOS quad, switched by a buffered LO, commutates them into
res_high_po loads, and NMOS source followers drive the differential IF. A 4-bit
trim DAC sets the input-stage current and so the gain. The code is picked once,
at test, for 9.5 dB.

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
RF         input     RF voltage, DC-coupled at about 0.72 V; couple the source in through a capacitor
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
LO source           two trapezoids of +-150 mV (600 mV peak-to-peak
                    differential) at 2.40 GHz with 50 ps edges, each through
                    50 ohm and 330 fF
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
settles, and the two-tone products from 130 to 210 ns, after the bias and LO
loops settle. The .ac and .noise runs hold the quad gates through 50 ohm at
VDD plus and minus 0.2 V, since the AC-coupled gates carry no DC level from
the LO pins.

5 Electrical characteristics
----------------------------

The table gives the worst figure over the sign-off corners (tt 1.8 V 27 C;
ss 1.62 V 85 C and -20 C with high resistors; ff 1.98 V -20 C with low
resistors), with the core extracted (capacitance only) and lo_buffer,
if_buffer and trim_bias as schematics. Every figure comes from one run of
`signoff run signoff/anamix.toml` in CI, the model's agreement from the model
bench and the noise figure from the noise bench of that run. The gain, offset
and spread after trim at each process corner and over the mismatch samples
are given in section 6.

======================== =========== =================== ============= ==============
Row                      Limit       Worst (corner)      Typical (tt)  Status
======================== =========== =================== ============= ==============
Conversion gain          >= 8 dB     8.36 dB (ss_hot)    9.46 dB       met
Trimmed gain window      9.5 +- 1 dB 8.36 to 11.15 dB    8.77 to 9.89  missed
S11, 0.4 to 2.5 GHz      <= -9 dB    -11.90 dB (ff_cold) -14.46 dB     met
IIP3, -30 dBm per tone   >= -10 dBm  -2.80 dBm (ss_cold) -1.39 dBm     met
IF 3 dB bandwidth        >= 200 MHz  734 MHz (ss_hot)    903 MHz       met
Low-voltage yield        >= 7 dB     8.27 dB (sample 5)  (ss_hot only) met
Supply current, code 15  <= 13 mA    7.20 mA             7.20 mA       met
Gain at code 5           >= 8 dB     9.67 dB             9.67 dB       met
Gain at code 5, corners  >= 6 dB     8.95 dB (ss_hot)    9.67 dB       met
VB loop phase margin     >= 45 deg   none at code 15, ss 63.8 deg      missed
Bias start-up            +- 2 %      0.00 %              0.00 %        met
Model against circuit    <= 0.5 dB   0.28 dB (ss_cold)   0.08 dB       met
DSB noise figure (est.)  <= 14 dB    14.71 dB (ss_hot)   13.76 dB      stretch, missed
LO-IF isolation, samples >= 40 dB    34.75 dB (sample 8) 43.98 dB      stretch, missed
======================== =========== =================== ============= ==============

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
the LO spends there. At tt the estimate is 13.76 dB with and without the bias
network's noise (its share is 0.015 %), against 14.69 dB from the first
version's held-state estimate, which counted 17.8 % from the bias network.

The IM3 products do not grow at 3 dB/dB. Over -45 to -30 dBm per tone the
fitted slopes are 2.2 to 2.8 (`make im3-slope`, tt, ff_cold and ss_cold,
extracted core), and the IIP3 read at -45 dBm is 4 to 6 dB lower than at
-30 dBm (worst -7.75 dBm, ff_cold, lower product). The two-tone plan places the
f2 - f1 beat on the lower IM3 product and twice the first IF tone on the upper
one, so second-order products can reach both bins. The model's IIP3 from the
held input stage's static transfer is 4.6 dBm at tt, so the input stage's own
third-order term does not set the measured IIP3.

6 Trim
------

The tester applies one -30 dBm tone at 2.45 GHz at 27 C and 1.8 V, reads the IF
amplitude against the source EMF, refers it to the port with the characterised
port factor of each code, and bisects for the code nearest 9.5 dB with both
neighbours read. Codes 0 and 15 raise an out-of-range flag.

The procedure was run on the transistors (`make production-trim`, extracted
core) at each process corner and on the ten fixed-seed mismatch samples (seeds
1 to 10) at tt and ss. The results are in doc/production_trim.csv.

=================== ====== ================ ====================
Corner              Code   Port gain        Offset from 9.5 dB
=================== ====== ================ ====================
tt                  4      9.457 dB         -0.044 dB
ss, high resistors  2      9.058 dB         -0.442 dB
ff, low resistors   10     10.066 dB        +0.566 dB
=================== ====== ================ ====================

Over the samples the trimmed gain is 9.540 dB mean, 0.229 dB standard
deviation and 0.652 dB spread at tt, and 9.145 dB, 0.253 dB and 0.863 dB at
ss. Sample 7 at ss is out of range (code 0 reads 9.71 dB), and sample 3 at ss
trims to 8.81 dB with a tester error of 0.78 dB.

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
given in the table below, from the model sweep of ``make plots`` (`signoff
sim signoff/anamix.toml model` at the four corners, extracted core).

======== ====== ===== =========== ======= ===== ========= ============ =====
Corner   R_in   Tail  Commutation R_L     A_if  Model     Transistors  Error
======== ====== ===== =========== ======= ===== ========= ============ =====
tt       40.4   0.771 0.826       333.9   0.918 9.75 dB   9.67 dB      0.08
ss_hot   45.6   0.736 0.782       387.2   0.921 9.14 dB   8.95 dB      0.19
ss_cold  43.2   0.752 0.834       372.3   0.918 9.99 dB   9.71 dB      0.28
ff_cold  34.6   0.827 0.843       282.5   0.918 10.44 dB  10.39 dB     0.05
======== ====== ===== =========== ======= ===== ========= ============ =====

R_in and R_L are in ohm and the error in dB. The quad's DC switching law over
the same gate waveform gives a quasi-static commutation of 0.94 to 0.98; the
running quad passes 0.83 to 0.86 of that, because its tail and gate
capacitances charge within each LO transition. The held followers give an
A_if of 0.963 to 0.970; with the quad running they lose about 5 % more, because
they mix the sum product at 4.85 GHz with the common-mode ripple at twice the
LO on the IF nodes back to the IF. doc/gain_code.png shows the model's
16-code sweep at each corner.

The same bench reads the LO feedthrough at the IF with no mismatch (43.7 dB
isolation at tt, 41.3 dB at ss_hot, 37.2 dB at ss_cold and 43.1 dB at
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
A_if against frequency. The table compares the model with the s11 and if_bandwidth benches at each
corner, both from the runs of ``make plots`` with the core extracted.

======== ====================== ====================== ============== ==============
Corner   S11, model (code)      S11, transistors       IF 3 dB, model IF 3 dB,
                                (code)                                transistors
======== ====================== ====================== ============== ==============
tt       -14.55 dB (15)         -14.46 dB (15)         900 MHz        903 MHz
ss_hot   -14.54 dB (0)          -14.70 dB (0)          742 MHz        734 MHz
ss_cold  -14.68 dB (0)          -14.90 dB (0)          834 MHz        815 MHz
ff_cold  -12.03 dB (15)         -11.90 dB (15)         >= 1000 MHz    >= 1000 MHz
======== ====================== ====================== ============== ==============

The model holds the quad in one state for the port, while the s11 bench
takes the worse of both LO states. The two agree within 0.22 dB, and the
bandwidths within 2.3 %. At ff_cold both IF responses stay within 3 dB up to
the last tone at 1 GHz, so both figures there are lower bounds. doc/s11.png
and doc/if_response.png draw the model's curves dashed over the
transistors'.

7.2 Monte Carlo
~~~~~~~~~~~~~~~

The model carries the low-voltage yield and the LO feedthrough over mismatch
further than the ten fixed-seed samples of sign-off (`make model-yield`,
extracted core, results in doc/model_yield.csv). The model_yield bench makes
the model's block runs on each of the ten mismatch samples twice, at the
tester's 27 C and 1.8 V and at the corner's own supply and temperature.
tools/model_yield.py then draws 2000 parts, each the mean of the samples' log
terms plus a Gaussian combination of their deviations, so every term keeps
the correlation across codes and conditions that the samples show. Each part
is trimmed by the production procedure on the model's tester reading, and its
gain in use is read at the picked code. With ten samples the covariance has
rank nine at most, and its scale is known only as well as a ten-sample
estimate allows.

Every run of a sample draws the same mismatch (the fixtures keep every
instance in the same order), so sample N of the model is the chip of sample N
of the trim and mix benches. The table below compares them.

============================== ============================== ===========================
Figure                         Model                          Transistors (CI, same chips)
============================== ============================== ===========================
Trimmed gain, ss_hot, samples  8.44 to 8.96 dB, sigma 0.13    8.27 to 8.79 dB
Picked code, ss_hot, samples   same as the transistors or one  0 to 6, sample 7 out of
                               above; sample 7 out of range    range
LO-IF isolation, tt, samples   34.58 to 46.22 dB              34.75 to 46.80 dB
============================== ============================== ===========================

On the same sample the model reads the trimmed gain 0.13 to 0.39 dB above the
transistors, in line with its 0.19 dB error at ss_hot, and the isolation
within 0.6 dB of the mix bench.

The Monte Carlo of 2000 parts at ss_hot (1.62 V, 85 C, trimmed at 27 C and
1.8 V) gives the figures below.

============================================ ==================
Figure                                       Model, 2000 parts
============================================ ==================
Trimmed gain, mean and sigma                 8.72 dB, 0.18 dB
Trimmed gain, lowest and highest             8.38 dB, 10.06 dB
Parts at 7 dB or more (low-voltage yield)    100 %
Parts within 8.5 to 10.5 dB                  96.5 %
Parts out of the trim range                  9.3 %
============================================ ==================

The LO feedthrough is modelled as its value with no mismatch plus its
sensitivity to a DC imbalance of the tail currents, which the bench measures
with a 10 uA imbalance, times an equivalent imbalance. Each sample's own
feedthrough at tt fits such an imbalance with 0.6 % of its deviation left
over; the samples give a spread of 22.8 uA. Over 2000 parts the isolation at
tt has a median of 41.9 dB and a first percentile of 33.9 dB, and 67.9 % of
the parts reach 40 dB.

8 Drawn core
------------

mixer_core (input stage, quad, loads and bias capacitors) is drawn by
cells/layout/mixer_core.py and passes DRC, LVS and extraction in
`signoff run signoff/mixer_core.toml`. Its area is 11187 um2. The layout plot is
doc/mixer_core_layout.png.

9 Plots
-------

The plots are made by tools/plots.py from the runs named in their captions,
each with the extracted core: doc/gain_code.png (the model's gain against trim
code at each corner, with the whole circuit at code 5, `make plots`),
doc/gain_window.png (trimmed gain against temperature at 1.62 and 1.98 V,
`make window-sweep`), doc/s11.png (S11 against frequency) and
doc/if_response.png (IF response), the last two with the model's curves
dashed. doc/mixer_core_layout.png is the drawn core, rendered by
`make layout-png`.

10 Known limits
---------------

Every row that is not met is listed with its best figure and reason in
signoff/pending, which every CI run prints. They are summarised below, with
the records of the attempts made at each under doc/attempts. Figures are from
the extracted core unless the record says otherwise.

============================ =========================== ===================================== ========
Row                          Worst figure (limit)        Reason                                Attempts
============================ =========================== ===================================== ========
trimmed_gain_window          8.36 dB ss_hot, 11.15 dB    IF-only trim 0.4 to 0.6 dB off at the 5
                             ff_cold (8.5 to 10.5 dB)    resistor corners, gain falls 0.7 to
                                                         2.0 dB from -20 to 85 C
vb_loop_stability            no crossing at code 15, ss  VB reaches VDD at 1.62 V, slow         3
                             (45 deg)                    silicon
headroom_m5                  21.7 mV ss_cold (50 mV)     same stack as VB                      3
i0_supply                    +1.01 % ff_cold (1 %)       DAC current and the replica's quad    1
                                                         copy both move with supply
crossing rows at             branch -2.39 %, M5 -26.7    VB at VDD at 1.62 V, -20 C            3
ss_lv_cold_lr                mV, M8 49.5 mV, no loop
                             crossing
crossing_margin_quad         21.5 mV ff_hv_hot_lr        M5 and quad share about 93 mV         none
crossing_gain                7.60 dB ff_lv_hot_hr        gain falls 1.5 dB from 27 to 85 C     none
                                                         at ff
crossing_i0_supply           +8.33 % ss_lv_cold_lr,      VB at VDD; the reference's own        none
                             +2.62 % ff hot              supply dependence at 85 C
============================ =========================== ===================================== ========

Three attempts at the VB headroom were run on the schematic and are not
drawn. A low-threshold input stage (sky130_fd_pr__nfet_01v8_lvt for M5 to M8
and their replicas) at half width closes the VB loop at code 15 and the M5
margin at ss_hot and ss_cold, but raises i0_supply at tt to 1.07 % and leaves
the ss_lv_cold_lr crossing open. An input stage 1.5 times wider with shorter
R1 and R2 does the same at ss, but costs S11 (-10.16 dB at ff_cold) and the
trimmed gain at ss_hot. The low-threshold stage at full width, with the
replica's quad copy moved off VB, meets every row of the trim, vb_loop, s11
and mix benches at the four corners and the VB rows at the crossings on the
schematic, and misses crossing_gain (10.55 dB at ss_hv_cold_lr, 8.32 dB at
ff_lv_hot_hr). It needs the low-threshold implant in the drawn core before it
can be judged extracted. The stretch rows
(noise figure and LO isolation over mismatch) and the targets of the second
version without a row (the LO swing held within 3 % and a DAC step of 0.2 dB
near the picked codes) are listed in signoff/pending too. The tool item on
core_s11 is explained there.
