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

The signal flows from left to right. Only mixer_core will be drawn.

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

Every figure below comes from `signoff run signoff/anamix.toml` on the
schematic netlists (no layout is drawn yet), with junction areas and estimated
wire loads, at the corner named. The trim benches pick the code at 27 C and
1.8 V from the IF amplitude alone and then measure at the corner's own supply
and temperature.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Conversion gain after trim | >= 8 dB | 8.26 dB | ss_hot | met on the schematic |
| Trimmed gain window over supply and temperature | 8.5 to 10.5 dB | 8.02 to 11.61 dB | ff_cold | missed (tt: 8.68 to 10.19 dB, met) |
| S11, 0.4 to 2.5 GHz, every code | <= -9 dB | -10.61 dB | ss_cold | met on the schematic |
| IIP3 at the trimmed code | >= -10 dBm | -2.92 dBm | ff_cold | met on the schematic |
| IF 3 dB bandwidth | >= 200 MHz | 781 MHz | ss_hot | met on the schematic |
| Low-voltage yield, 10 mismatch samples | >= 7 dB | 8.13 dB | ss_hot, sample 4 | met on the schematic |
| Supply current at code 15 | <= 13 mA | 6.31 mA | tt | met on the schematic |
| Whole circuit at code 5, typical | >= 8 dB | 9.29 dB | tt | met on the schematic |
| Whole circuit at code 5, every corner | >= 6 dB | 8.63 dB | ss_hot | met on the schematic |
| Model against transistors | <= 0.5 dB | | | not built |
| DSB noise figure, .noise estimate (stretch) | <= 14 dB | 15.87 dB | ff_cold | missed (tt: 14.77 dB) |
| LO-to-IF isolation, 10 samples (stretch) | >= 40 dB | 33.51 dB | tt, sample 10 | missed |

The project's own rows from the design review (headroom of M5, M8, the quad
and the VB source, branch balance, LO offset, settling, trim error, trim range
at the process and resistor crossings, DAC step and monotonicity) are judged in
the same run. Two of them are missed: the VB source has 4.8 mV of headroom at
ss_cold (45.5 mV at ss_hot), and the first DAC step is 0.62 dB.

Rows that are missed, and parts not yet built, are listed with their figures in
`signoff/pending`. The design failures met so far and their fixes are in the
design notes, and the review findings in the design review record (both under
`doc/`).

## 3 Use

The tools needed are ngspice, the SKY130 PDK under `PDK_ROOT` and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list.

```
make setup mix      # install the Python packages, run the mix bench at tt
make setup test     # pytest, then signoff run on every configuration
```

The run also plants the fault in `tests/faults/` (M7 with half the fingers
of M6) in a copy of the project and requires function_typical to fail there.

Design runs outside CI are `make branch` (input-stage currents and R_b over
supply and temperature), `make sweep` (gain against code), `make gmid` (the
gm/ID tables) and `make port-table` (the characterised port factor that the
trim uses, to be regenerated after any change to the input stage).

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the top level |
| benches | ngspice decks, their post scripts and the command benches |
| anamix | Python measurement, trim and bench code |
| tools | generators of the gm/ID and port factor tables |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest known-answer tests |
| doc | design review record, design notes, recorded attempts, gm/ID table |
