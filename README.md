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
| RF | input | RF voltage, DC-coupled at the input stage's own level, which follows the trim code and the corner. Couple the source in through a capacitor |
| LO_P, LO_N | input | Balanced LO, 600 mV peak-to-peak differential, self-biased at two thirds of VDD |
| IF_P, IF_N | output | Differential IF from the source followers |
| IREF | input | 50 uA reference current, constant over temperature |
| TRIM0..TRIM3 | input | Trim code, CMOS levels, TRIM3 is the MSB |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 2 Results

The datasheet, doc/datasheet.rst, gives every row with its run and netlist, the production trim, the model and the plots.

Every figure below comes from the `signoff run signoff/anamix.toml` of one
CI run (`bash .ci/run` on a clean clone of commit 75a4790), with the core
(rf_input, switching_quad, RL1, RL2 and the VB and VC capacitors) drawn and
simulated from its C-only extraction; lo_buffer, if_buffer and trim_bias are
schematic netlists with estimated wire loads. The trim benches pick the code
at 27 C and 1.8 V from the IF amplitude alone and then measure at the
corner's own supply and temperature. Every transient bench drives the LO
pins at 600 mV peak to peak differential (598 mV at tt, from an EMF of
222 mV a side through 50 ohm and 330 fF).
The two loop rows come instead from `signoff sim signoff/anamix.toml vb_loop
follower_loop` on commit 241f4e0, whose trim_bias has a smaller XRPS and a
larger XCPS than the cells of that CI run.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Conversion gain after trim | >= 8 dB | 8.75 dB | ss_hot | met (tt 9.62 dB) |
| Trimmed gain window over supply and temperature | 8.5 to 10.5 dB | 10.60 dB | ff_cold | missed (ff_cold 9.63 to 10.60 dB; tt 9.21 to 9.80 dB and ss_hot 8.75 to 9.24 dB, met) |
| S11, 0.4 to 2.5 GHz, every code | <= -9 dB | -12.18 dB | ff_cold | met (tt -14.66 dB) |
| IIP3 at the trimmed code | >= -10 dBm | -2.73 dBm | ss_cold | met (tt -1.79 dBm) |
| IF 3 dB bandwidth | >= 200 MHz | 711 MHz | ss_hot | met (tt 866 MHz) |
| Low-voltage yield, 10 mismatch samples | >= 7 dB | 8.44 dB | ss_hot, sample 6 | met |
| Supply current at code 15 | <= 13 mA | 8.83 mA | tt | met |
| Whole circuit at code 5, typical | >= 8 dB | 10.12 dB | tt | met |
| Whole circuit at code 5, every corner | >= 6 dB | 9.28 dB | ss_hot | met |
| Phase margin of the VB loop, codes 0 and 15 | >= 45 deg | 55.5 deg | ff_cold | met (tt 56.5 deg) |
| Phase margin of the follower loop inside it, codes 0 and 15 | >= 45 deg | 63.8 deg | ff_cold | met (tt 69.7 deg) |
| I0 after a supply ramp from 0 V | within 2 % | 0.000 % | every corner | met |
| Model against transistors, code 5 | <= 0.5 dB | 0.11 dB | ss_cold | met (tt 0.07 dB) |
| DSB noise figure, .noise estimate (stretch) | <= 14 dB | 14.27 dB | ss_hot | missed (tt 13.57 dB) |
| LO-to-IF isolation, 10 samples (stretch) | >= 40 dB | 37.43 dB | tt, sample 2 | missed (49.44 dB with no mismatch) |

The yield and isolation figures cover the ten fixed-seed mismatch samples
that CI runs, and those ten only; at ss_hot the ten give 8.44 to 8.71 dB. At
tt and code 5 the ten samples' gain has a sample sigma of 0.196 dB (9.76 to
10.30 dB, from `signoff sim signoff/anamix.toml mix --corner tt --samples 10`
on commit 241f4e0). The production trim, the model's Monte Carlo and the plots of the
datasheet were last run on the third version's cells (commit 31d1629) and
are not rerun here.

The project's own rows from the design review are judged in the same run:
headroom of M5, M8, the quad and the LO pair and tail, VB regulation, I0
over supply, branch balance, LO offset over the mismatch samples, nominal
LO isolation, settling, trim error, trim range at the process and resistor
crossings, DAC step and monotonicity, and the LO buffer's loop and
start-up. One is missed: the IF-only trim is 0.74 dB off at ff_cold
against 0.6 dB. The M5 margin is 136.6 mV or more at every corner, the LO
tail keeps 103 mV at ss_hot, and I0 moves 0.22 % at most from 1.62 to
1.98 V.

The crossings of the specification's ranges (transistor corner, supply,
temperature and resistor corner) are a configuration of their own,
`signoff/crossings.toml`, with a row for each case that once failed there.
All its headroom, loop and supply rows are met. The trimmed gain is 8.48 dB
at ff, 1.62 V, 85 C with high resistors, under the 8.5 dB of the window. The
M5 margin is 75.2 mV at ss, 1.62 V, -20 C with low resistors, and the quad
keeps 108.4 mV at ff, 1.98 V, 85 C with low resistors. The seventh attempt
at the window (doc/attempts) splits the commutation term by a run at a fifth
of the RF and LO frequencies and measures the window's budget at its four
cases; `make commutation-split` and `make drift-split` make its figures.

The core covers 11187 um2 (`mixer_core.area_um2`, most of it the two
bypass capacitors) and passes DRC and LVS in `signoff run
signoff/mixer_core.toml`, with M5 to M8 as nfet_01v8_lvt under the lvtn
implant and RL1 and RL2 drawn as two units each, A B B A between dummies.
Its layout is shown in `doc/mixer_core_layout.png`.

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
temperature, split by gain term), `make commutation-split` (the gain against
the LO swing and the commutation term at a fifth of the frequencies), `make model-yield` (the model's Monte Carlo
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
