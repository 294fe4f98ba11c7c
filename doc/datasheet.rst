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

4 Electrical characteristics
----------------------------

The table gives the worst figure over the sign-off corners (tt 1.8 V 27 C;
ss 1.62 V 85 C and -20 C with high resistors; ff 1.98 V -20 C with low
resistors) from `signoff run signoff/anamix.toml`, with the core extracted
(capacitance only) and lo_buffer, if_buffer and trim_bias as schematics. Rows
judged on the schematic core are marked.

======================== =========== ================== ============= ======
Row                      Limit       Worst (corner)     Typical (tt)  Status
======================== =========== ================== ============= ======
Conversion gain          >= 8 dB     8.36 dB (ss_hot)   9.46 dB       met
Trimmed gain window      9.5 +- 1 dB 8.36 to 11.15 dB   8.77 to 9.89  missed
S11, 0.4 to 2.5 GHz      <= -9 dB    -11.90 dB (ff_cold) -14.46 dB    met
IIP3, -30 dBm per tone   >= -10 dBm  -2.80 dBm (ss_cold) -1.39 dBm    met
IF 3 dB bandwidth        >= 200 MHz  734 MHz (ss_hot)   903 MHz       met
Low-voltage yield        >= 7 dB     8.21 dB            (ss_hot only) met
Supply current, code 15  <= 13 mA    7.20 mA            7.20 mA       met
DSB noise figure (est.)  <= 14 dB    15.71 dB (ff_cold) 14.69 dB      stretch, missed
LO-IF isolation, samples >= 40 dB    34.75 dB           43.98 dB nominal stretch, missed
======================== =========== ================== ============= ======

The noise figure is an estimate from .noise with the quad held in its two
states, because ngspice has no periodic noise analysis.

The IM3 products do not grow at 3 dB/dB. Over -45 to -30 dBm per tone the
fitted slopes are 2.2 to 2.8 (`make im3-slope`, tt, ff_cold and ss_cold,
extracted core), and the IIP3 read at -45 dBm is 4 to 6 dB lower than at
-30 dBm (worst -7.75 dBm, ff_cold, lower product). The two-tone plan places the
f2 - f1 beat on the lower IM3 product and twice the first IF tone on the upper
one, so second-order products can reach both bins. The model's quasi-static
IIP3 of the held input stage is 4.3 dBm at tt.

5 Trim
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

6 Model
-------

anamix/model.py computes G = Gin x Tail x (2/pi) x Commutation x R_L x A_if
from block runs made by the model bench at the corner in question. Gin and
Tail come from the core with the quad held (.ac at 2.45 GHz), R_L and A_if from
a differential current injected at the IF nodes (.ac at 50 MHz), I0 from the
core's supply current at each code, and Commutation from the quad's DC
switching law applied to the LO waveform at the quad gates from a transient of
lo_buffer into the core. At tt (`make model`, extracted core) the terms at code
5 are R_in 40.2 ohm, Tail 0.726, Commutation 0.959, R_L 333.9 ohm and A_if
0.968. The model gives 11.04 dB against 9.67 dB from the transistors, an error
of 1.36 dB against the 0.5 dB of the specification. The quasi-static
commutation leaves out the tail dynamics within the LO transitions, which is
the likely cause and is not yet shown.

7 Drawn core
------------

mixer_core (input stage, quad, loads and bias capacitors) is drawn by
cells/layout/mixer_core.py and passes DRC, LVS and extraction in
`signoff run signoff/mixer_core.toml`. Its area is 11187 um2. The layout plot is
doc/mixer_core_layout.png.

8 Plots
-------

The plots are made by tools/plots.py from the runs named in their captions:
doc/gain_window.png (trimmed gain against temperature at 1.62 and 1.98 V,
`make window-sweep`), doc/s11.png (S11 against frequency) and
doc/if_response.png (IF response), each with the extracted core.

9 Known limits
--------------

Every row that is not met is listed with its best figure in signoff/pending,
which every CI run prints. The main ones are the trimmed gain window at ss and
ff (the IF-only trim is 0.44 to 0.57 dB off at the resistor corners, and the
gain falls 0.7 to 2.0 dB from -20 to 85 C), the model's agreement, the VB loop
at code 15 on slow silicon at 1.62 V, where VB reaches VDD, and the headroom of
M5 there.
