# pierelay

pierelay is a bidirectional 28 to 31 GHz amplifier IP for an indoor 5G repeater
chip in IHP SG13G2. It gives gain in both directions between two antenna ports,
A and B, with no switch and no passive coupler. Each antenna port sits on an
active quasi-circulator, and a forward and a reverse gain amplifier run between
the two circulators. Every gain device is an npn13G2 HBT. The supply is 1.5 V
plus or minus 5 %, and the IP works from -20 to 85 C.

```
 ant_a                                                        ant_b
   |               +------------------------------+             |
 +-P2-------+      | gamp_f  CE -L- CE -L- CE      |      +-----P2-+
 | qcirc_a  P3 --->+------------------------------+----> P1 qcirc_b|
 |          P1 <---+------------------------------+<---- P3        |
 +----------+      | gamp_r  CE -L- CE -L- CE      |      +--------+
                   +------------------------------+
 iref: PTAT core, start-up, trim[3:0] -> 50 uA to each block
 ctrim_a, ctrim_b [4:0]: amplitude trim of each circulator's cancellation
 ptrim_a, ptrim_b [3:0]: phase trim of each circulator's cancellation
```

Each circulator (`qcirc`, the drawn core `qc_core` plus its coils) takes the
transmit signal at port 1 in a common-base pair, drives the antenna node and a
50 ohm rppd dummy node in antiphase from the degenerated output pair of Gm1, and
reads both nodes with two equal Gm2 copies whose cascode collectors share
port 3. The transmit signal and the noise of everything ahead of the output
pair cancel at port 3, while the received signal, present on the antenna node
alone, passes. The gain amplifier (`gamp`) has three common-emitter stages with
coil-resonated interstages.

Both directions are biased at all times, so the four blocks form a ring. Its
loop gain is the sum in dB of both gains and both circulators' cancellation
residues, so each circulator is calibrated as a tested part is: at 27 C and
1.5 V, the reference trim is set nearest 50 uA, then each circulator's
amplitude and phase trims are searched for the least leakage at 29.5 GHz. The
codes are then held over temperature and supply. Every bench prints its codes
and the reference current, and prints no figure when the current is more than
5 % from its PTAT target or a code sits at the end of its range.

## Results

All figures come from transistor-level simulation of the schematics (no
layout is extracted yet) in run R1, `.ci/run` (which calls `make test`) on a
clean clone on 2026-12-20. Lines marked R2 come from `make tb CELL=gamp` on the
same day. The model rows wait for the cascade model. "met" and "open" refer to
the specification's limit; an open row stands in `signoff/pending`.

| Row | Limit | tt | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| function_tt, tone gain | at least 15 dB | 16.8 dB | | | transistors, R1 | met |
| function, tone gain | at least 15 dB | 16.8 dB | 11.0 dB | 8.2 dB | transistors, R1 | open |
| s21_forward, least 28 to 31 GHz | at least 15 dB | 16.4 dB | 10.0 dB | 20.9 dB | transistors, R1 | open |
| s21_reverse | at least 15 dB | 16.4 dB | 10.0 dB | 20.9 dB | transistors, R1 | open |
| s11, worst in band | at most -7 dB | -17.7 dB | -12.0 dB | -4.6 dB | transistors, R1 | open |
| s22, worst in band | at most -7 dB | -17.7 dB | -12.0 dB | -4.6 dB | transistors, R1 | open |
| flatness (stretch) | at most 1 dB | 1.41 dB | 1.97 dB | 1.05 dB | transistors, R1 | not met |
| isolation_mid, 29.5 GHz | at least 25 dB | 43.4 dB | | | transistors, R1 | met |
| isolation_band, least in band | at least 18 dB | 39.2 dB | 37.6 dB | 38.4 dB | transistors, R1 | met |
| isolation_mismatch, 20 samples | at least 18 dB | 7 of 20 print a figure, 36.3 to 42.4 dB | | | transistors, R1 | open |
| ring_gain | at most -6 dB | | | | model, not built | open |
| kick, decay ratio | at most 0.1 | 1.5e-7 | 4.1e-7 | 2.6e-7 | transistors, R1 | met |
| kick_large (project's own row) | at most 0.1 | 1.12 | | | transistors, R1 | open |
| stability, least mu 1 to 60 GHz | at least 1 | 1.061 | 1.061 | 1.061 | transistors, R1 | met |
| startup, settling after 95 % supply | at most 5 us | 1.49 us | 1.57 us | 1.42 us | transistors, R1 | met |
| nf_forward, 29.5 GHz | at most 9 dB | 18.2 dB | 20.3 dB | 16.6 dB | transistors, R1 | open |
| nf_reverse | at most 9 dB | 18.2 dB | 20.3 dB | 16.6 dB | transistors, R1 | open |
| op1db | at least -3 dBm at slow | | | | model, not built | open |
| output 1-dB point, headroom bench (no row) | | not run | -11.3 dBm at -20 C | -19.0 dBm at -20 C, -18.5 dBm at 85 C | transistors, R1 | |
| vce_peak, at the 1-dB drive | at most 1.6 V at fast | | | 1.435 V at -20 C, 1.495 V at 85 C | transistors, R1 | met |
| saturation, Gm2 lower devices | at most 0.4 V at slow -20 C | | 0.418 V | | transistors, R1 | open |
| supply_power, idle | at most 120 mW | 98.4 mW | | | transistors, R1 | met |
| model_agreement | at most 1.0 dB | | | | model, not built | open |

The headroom bench runs only at the corners and temperatures of its rows, so
it gives no typical figure.

Block gains at 29.5 GHz against the budget (typical):

| Block | Budget | tt | slow | fast | Source |
|---|---|---|---|---|---|
| qcirc port 1 to port 2 (G12) | 4.5 dB | 5.8 dB | 2.0 dB | 8.7 dB | lone circulator in the isolation bench, R1 |
| qcirc port 2 to port 3 (G23) | 1.0 dB | 0.6 dB | -1.6 dB | 2.1 dB | lone circulator in the isolation bench, R1 |
| gamp | 12.0 dB | 12.1 dB | 11.9 dB | 11.9 dB | `make tb CELL=gamp`, with the deck's corner lines set for slow and fast, R2 |
| iref output at its searched code | 50 uA (PTAT) | 49.9 uA | 59.4 uA | 42.7 uA | whole-amplifier benches, R1 |

The gain amplifier holds its gain within 0.5 dB over the corners, but the
circulator's Gm1 and Gm2 gains spread by 7 dB and 3.7 dB, which takes the whole
amplifier out of its window at both extremes. That spread, the Gm2 buffers'
noise and the large-signal latch are the main open items of this cut.

![S-parameters at typical](doc/sparam_tt.png)

The plot is generated by `make plots` (`doc/plots/sparam_wide.sp` and
`doc/plots/plot_sparam.py`) from the transistor schematics at typical, after
the same trim searches as the benches. The gain peaks near 22.8 GHz, below the
band, and S11 and S22 rise to +1.8 dB near 20.5 GHz, where the cancellation
trimmed at 29.5 GHz no longer holds (design notes, "Tuning below the band").

## Ports

| Port | Direction | Description |
|---|---|---|
| ant_a, ant_b | RF | antenna ports, 50 ohm, AC coupled on chip, each with a 20 fF pad estimate |
| vcc, gnd | supply | 1.5 V plus or minus 5 %; benches feed it through 0.3 nH and 0.2 ohm |
| trim0 to trim3 | input | reference trim, static levels, trim3 the most significant bit; a high bit raises the current, code 8 is nominal |
| ctrim_a0 to ctrim_a4, ctrim_b0 to ctrim_b4 | input | amplitude trim of each circulator, static levels; a higher code raises the dummy branch's share |
| ptrim_a0 to ptrim_a3, ptrim_b0 to ptrim_b3 | input | phase trim of each circulator, static levels; a higher code adds capacitance on the dummy branch's cascode node, code 8 matches the antenna branch |

| Cell | Form | Ports |
|---|---|---|
| iref | xschem leaf | vcc gnd trim0 to trim3 ib_qa ib_qb ib_gf ib_gr |
| qc_core | xschem leaf | p1 p2 p3 vcc gnd ib ctrim0 to ctrim4 ptrim0 to ptrim3, and the inner terminal of each coil |
| gamp | xschem leaf | in out vcc gnd ib |
| coil | SPICE model (`spice/coil.spice`) | two terminals, parameter l; Q = 15 at 29.5 GHz, 2 fF per 100 pH to ground |
| qcirc | SPICE (`spice/qcirc.spice`) | p1 p2 p3 vcc gnd ib ctrim0 to ctrim4 ptrim0 to ptrim3 |
| pierelay | SPICE (`spice/pierelay.spice`) | ant_a ant_b vcc gnd, trim, ctrim and ptrim pins |

## Building and testing

The project needs ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and
the sign-off command `signoff`, which judges every figure against the
specification's locked rows in `signoff/pierelay.limits.toml`. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, the list of what is not met or not built.

    make            # netlists from the schematics, then the function bench at tt
    make test       # netlists, unit tests, signoff run on every corner, the pending list

`make sim BENCH=sparam CORNER=tt` runs one bench at one corner, and
`make tb CELL=iref` runs a leaf cell's own deck from `xschem/tb`. CI runs
`.ci/run`, which installs what it uses and calls `make test`.

The Python code in `measure/` (a raw-file reader and the headroom bench's
post-processing, with tests in `tests/`) needs numpy and pytest, and `make plots`
needs matplotlib.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and what covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
