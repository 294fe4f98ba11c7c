# anamix

anamix is a 2.4 GHz down-conversion mixer hard macro for the receiver of a
wearable patch chip, on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It is a
Gilbert micromixer: a class-AB input stage turns the single-ended RF voltage
into two equal and opposite currents and presents a resistive 50 ohm match with
no tail current source, a double-balanced NMOS quad commutates them into
res_high_po loads, and NMOS source followers drive the differential IF. A 4-bit
DAC sets the input-stage current and with it the gain, which is trimmed at test
to 9.5 dB.

## 1 Block diagram

The signal flows from left to right. Only mixer_core is drawn.

```
                 +----------------------- mixer_core -----------------------+
  RF ----------->| rf_input --TAILA/TAILB--> switching_quad + RL1, RL2       |--IFP_I/IFN_I--> if_buffer --> IF_P, IF_N
                 |    ^ VB, VC                    ^ LOP_I/LON_I              |                    ^ NB_IF
                 +----|---------------------------|-------------------------+                    |
  LO_P, LO_N ---------|-----------------> lo_buffer (AC-coupled outputs) <-- NB_LO                  |
  IREF, TRIM[3:0] --> trim_bias --> VB, VC, NB_LO, NB_IF --------------------------------------------+
```

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| RF | input | RF voltage, DC-coupled at the input stage's own level (about 0.7 V) |
| LO_P, LO_N | input | Balanced LO, 600 mV peak-to-peak differential, self-biased at two thirds of VDD |
| IF_P, IF_N | output | Differential IF from the source followers |
| IREF | input | 50 uA reference current, constant over temperature |
| TRIM0..TRIM3 | input | Trim code, CMOS levels, TRIM3 is the MSB |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 2 Results

The datasheet, doc/datasheet.rst, gives every row with its run and netlist, the production trim, the model and the plots.

Every figure below comes from the `signoff run signoff/anamix.toml` of one
CI run (`bash .ci/run` on a clean clone of commit 31d1629), with the core
(rf_input, switching_quad, RL1, RL2 and the VB and VC capacitors) drawn and
simulated from its C-only extraction; lo_buffer, if_buffer and trim_bias are
schematic netlists with estimated wire loads. The trim benches pick the code
at 27 C and 1.8 V from the IF amplitude alone and then measure at the
corner's own supply and temperature.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Conversion gain after trim | >= 8 dB | 8.45 dB | ss_hot | met (tt 9.57 dB) |
| Trimmed gain window over supply and temperature | 8.5 to 10.5 dB | 8.45 to 10.66 dB | ss_hot, ff_cold | missed (tt 9.03 to 9.83 dB, met; ss_hot 8.45 to 9.15 dB; ff_cold 9.43 to 10.66 dB) |
| S11, 0.4 to 2.5 GHz, every code | <= -9 dB | -11.91 dB | ff_cold | met (tt -14.39 dB) |
| IIP3 at the trimmed code | >= -10 dBm | -3.58 dBm | ss_cold | met (tt -2.37 dBm) |
| IF 3 dB bandwidth | >= 200 MHz | 704 MHz | ss_hot | met (tt 859 MHz) |
| Low-voltage yield, 10 mismatch samples | >= 7 dB | 8.34 dB | ss_hot, sample 7 | met |
| Supply current at code 15 | <= 13 mA | 7.49 mA | tt | met |
| Whole circuit at code 5, typical | >= 8 dB | 9.79 dB | tt | met |
| Whole circuit at code 5, every corner | >= 6 dB | 8.93 dB | ss_hot | met |
| Phase margin of the VB loop, codes 0 and 15 | >= 45 deg | 74.0 deg | ff_cold | met (tt 74.3 deg) |
| I0 after a supply ramp from 0 V | within 2 % | 0.000 % | every corner | met |
| Model against transistors, code 5 | <= 0.5 dB | 0.17 dB | ss_cold | met (tt 0.10 dB) |
| DSB noise figure, .noise estimate (stretch) | <= 14 dB | 14.59 dB | ss_hot | missed (tt 13.78 dB) |
| LO-to-IF isolation, 10 samples (stretch) | >= 40 dB | 36.62 dB | tt, sample 9 | missed (46.18 dB with no mismatch) |

The yield and isolation figures cover the ten fixed-seed mismatch samples
that CI runs, and those ten only; at ss_hot the ten give 8.34 to 8.67 dB. At
tt and code 5 the ten samples' gain has a sample sigma of 0.155 dB (9.37 to
9.95 dB). After trim (`make production-trim`) the nominal chips read
9.57 dB at tt (code 4), 8.94 dB at ss_hot (code 3) and 10.25 dB at ff_cold
(code 7), and the ten samples 9.535 dB mean and 0.091 dB sigma at tt and
8.988 dB and 0.127 dB at ss_hot, none out of range. The model's Monte Carlo
of 2000 parts (`make model-yield`) puts no part out of the trim range at tt,
ss_hot or ff_cold.

The project's own rows from the design review are judged in the same run:
headroom of M5, M8 and the quad, VB regulation, I0 over supply, branch
balance, LO offset, nominal LO isolation, settling, trim error, trim range at
the process and resistor crossings, DAC step and monotonicity, and the LO
buffer's loop and start-up. One is missed: the IF-only trim is 0.74 dB off
at ff_cold against 0.6 dB (0.53 dB at ss_hot). The M5 margin is 124 mV or
more at every corner and I0 moves 0.29 % at most from 1.62 to 1.98 V.

The crossings of the specification's ranges (transistor corner, supply,
temperature and resistor corner) are a configuration of their own,
`signoff/crossings.toml`, with a row for each case that once failed there.
All its headroom, loop and supply rows are met. The trimmed gain is 8.42 dB
at ff, 1.62 V, 85 C with high resistors, under the 8.5 dB of the window. The
M5 margin is 56.4 mV at ss, 1.62 V, -20 C with low resistors, and the quad
keeps 72.6 mV at ff, 1.98 V, 85 C. `make drift-split` splits the trimmed
gain over supply and temperature by gain term at the window's worst cases
(doc/drift_split.csv, datasheet section 6.1).

The core covers 11187 um2 (`mixer_core.area_um2`, most of it the two
bypass capacitors) and passes DRC and LVS in `signoff run
signoff/mixer_core.toml`, with M5 to M8 as nfet_01v8_lvt under the lvtn
implant. Its layout is shown in `doc/mixer_core_layout.png`.

Rows that are missed, and parts not yet built, are listed with their figures in
`signoff/pending`. The design failures met so far and their fixes are in the
design notes, the attempts at missed rows in `doc/attempts` (each with its
netlist change as a patch beside it), and the review findings in the design
review record (all under `doc/`).

## 3 Use

The tools needed are ngspice, the SKY130 PDK under `PDK_ROOT` and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list.

```
make setup mix      # install the Python packages, run the mix bench at tt
make setup test     # pytest, then signoff run on every configuration
```

`make gds` draws the core into `build/gds/mixer_core.gds` with
`cells/layout/mixer_core.py`; `make test` draws it first. `make layout-png`
renders the committed layout picture through KLayout's Python.

The run plants three faults in copies of the project. M7 with half the
fingers of M6, in the schematic and the layout alike, must fail
function_typical. RL1 and RL2 at half their length, in both again, must move
the model's gain below model_gain_typical and fail function_typical. M5
drawn without its deep n-well must fail LVS on mixer_core. It also rebuilds the characterised port factor table from the
schematic (`make port-table-built`) and compares it with the committed
`anamix/port_factor_tt.csv`.

Design runs outside CI are `make sweep` (gain against code), `make gmid` (the
gm/ID tables) and `make port-table` (the characterised port factor that the
trim uses, to be regenerated after any change to the input stage or the
bias). The datasheet's own runs are `make production-trim`, `make im3-slope`,
`make window-sweep`, `make drift-split` (the trimmed gain over supply and
temperature, split by gain term), `make model-yield` (the model's Monte Carlo
yield and LO feedthrough) and `make plots`; the datasheet names the run behind
each figure.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, the top level, and the core's layout script (`cells/layout`) |
| benches | ngspice decks, their post scripts and the command benches |
| anamix | Python measurement, trim and bench code |
| tools | generators of the gm/ID and port factor tables, and the layout picture |
| signoff | the sign-off configurations (the macro, the drawn core, the crossings), the locked limits and the pending list |
| tests | pytest known-answer tests, their cases and the planted faults |
| doc | design review record, design notes, recorded attempts, gm/ID table, layout picture |
