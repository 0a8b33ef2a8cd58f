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
 +-P2-------+      | gamp_f  TIA -L- CE -L- CE     |      +-----P2-+
 | qcirc_a  P3 --->+------------------------------+----> P1 qcirc_b|
 |          P1 <---+------------------------------+<---- P3        |
 +----------+      | gamp_r  TIA -L- CE -L- CE     |      +--------+
                   +------------------------------+
 iref: PTAT core, start-up, trim[3:0] -> 50 uA to each block
 ctrim_a, ctrim_b [5:0]: amplitude trim of each circulator's cancellation
 ptrim_a, ptrim_b [5:0]: phase trim of each circulator's cancellation
```

Each circulator (`qcirc`, the drawn core `qc_core` plus its coils) takes the
transmit signal at port 1 in a common-base pair, drives the antenna node and a
50 ohm rppd dummy node in antiphase from the degenerated output pair of Gm1, and
reads both nodes with two equal Gm2 copies whose cascode collectors share
port 3. The transmit signal and the noise of everything ahead of the output
pair cancel at port 3, while the received signal, present on the antenna node
alone, passes. The gain amplifier (`gamp`) takes the port 3 current in a
shunt-feedback first stage, whose own feedback gives the tuned port 3 node its
real part, and adds two inductively degenerated common-emitter stages with
coil-resonated interstages.

Both directions are biased at all times, so the four blocks form a ring. Its
loop gain is the sum in dB of both gains and both circulators' cancellation
residues, so each circulator is calibrated as a tested part is: at 27 C and
1.5 V, the reference trim is set nearest 50 uA, then each circulator's
amplitude and phase trims are searched for the least of the largest leakage at
28, 29.5 and 31 GHz. The codes are then held over temperature and supply. Every bench prints its codes
and the reference current, and prints no figure when the current is more than
5 % from its PTAT target or a code sits at the end of its range.

## Results

The sign-off simulates the drawn circulator core: every bench of
`signoff/pierelay.toml` runs the transistors of `iref` and `gamp` from their
schematics and `qc_core` from its extracted netlist (capacitance only), in run
R4, `signoff run` on 2026-12-21 before the solver change below (`.ci/run` on a
clean clone of commit 20ca2f9 printed the same figures). The previous
revision's figures, with `qc_core` as a schematic carrying estimated wire loads
and the coils tuned for it, are those of run R3 and stand beside them for
comparison. `.ci/run` on a clean clone of commit 0c9cb78 (run R5, whose
benches run their transients under KLU, start each operating point at gmin
stepping and find the reference trim by successive approximation; design notes,
"Drawn core: solver and search time") printed SIGNOFF OPEN for both
configurations in 16.5 minutes on 8 cores, exit 0, and the same trim codes and
figures as R4 in every run that gave one, the kick decay ratios at typical
excepted (6.1e-08 and 1.6e-07 in R5). A second clean-clone run, of commit
b62bd89, took 17 minutes and printed the same figures. The mismatch rows run
20 samples at typical, each with its own trim searches. "met" and "open" refer
to the specification's limit or the project's own row; an open row stands in
`signoff/pending`. "no figure" means that the bench printed none because a
cancellation trim ended at its range.

| Row | Limit | Extracted core, R4: tt | slow | fast | Schematic, R3: tt / slow / fast | State |
|---|---|---|---|---|---|---|
| function_tt, tone gain | at least 15 dB | 9.3 dB |  |  | 16.4 dB | open |
| function, tone gain | at least 15 dB | 9.3 dB | no figure | no figure | 16.4 / 13.7 / 16.1 dB | open |
| s21_forward, least 28 to 31 GHz | at least 15 dB | 2.3 dB | no figure | no figure | 15.7 / 10.9 / 15.9 dB | open |
| s21_reverse, least 28 to 31 GHz | at least 15 dB | 2.3 dB | no figure | no figure | 15.7 / 10.9 / 15.9 dB | open |
| s11, worst in band | at most -7 dB | +0.7 dB | no figure | no figure | -9.0 / -12.6 / -15.2 dB | open |
| s22, worst in band | at most -7 dB | +0.7 dB | no figure | no figure | -9.0 / -12.6 / -15.2 dB | open |
| flatness (stretch) | at most 1 dB | 9.2 dB | no figure | no figure | 0.72 / 3.97 / 0.76 dB | not met |
| isolation_mid, 29.5 GHz | at least 25 dB | 33.4 dB |  |  | 51.4 dB | met |
| isolation_band, least in band | at least 18 dB | 31.4 dB | 29.0 dB | no figure | 47.6 / 44.3 / 49.6 dB | open (fast) |
| isolation_mismatch, 20 samples at tt | at least 18 dB | 13 of 20 print a figure, 29.5 to 31.7 dB |  |  | 20 of 20, 41.3 to 49.1 dB | open |
| s11_mismatch (project row), 20 samples at tt | at most -7 dB | 9 of 20 print a figure, -0.95 to +1.06 dB |  |  | 20 of 20, -10.9 to -3.1 dB | open |
| s22_mismatch (project row), 20 samples at tt | at most -7 dB | 9 of 20 print a figure, +0.09 to +1.25 dB |  |  | 20 of 20, -11.4 to -2.2 dB | open |
| lone circulator antenna port S22 (no row) |  | -7.7 dB | -7.7 dB | no figure | -16.8 / -19.5 / -15.6 dB |  |
| core_isolation (qc_core configuration), least in band, circulator alone | at least 18 dB | 28.8 dB | 27.8 dB | no figure |  | open (fast) |
| kick, decay ratio | at most 0.1 | 6.2e-08 (R5: 6.1e-08) | no figure | no figure | 2.1e-08 / 1.1e-06 / 3.6e-08 | open |
| kick_large (project row) | at most 0.1 | 1.6e-07 | no figure | no figure | 3.5e-08 / 1.4e-07 / 7.0e-08 | open |
| stability, least mu 1 to 60 GHz | at least 1 | -0.73 at 37 GHz | -0.92 at 35.5 GHz | no figure | 1.021 / 1.022 / 1.017 | open |
| startup, settling after 95 % supply | at most 5 us | 1.49 us | 1.57 us | 1.43 us | 1.49 / 1.57 / 1.43 us | met |
| nf_forward, 29.5 GHz | at most 9 dB | 17.6 dB | no figure | no figure | 15.8 / 17.3 / 15.0 dB | open |
| nf_reverse, 29.5 GHz | at most 9 dB | 17.6 dB | no figure | no figure | 15.8 / 17.3 / 15.0 dB | open |
| op1db_transistors (project row), output 1-dB point | at least -3 dBm at slow 85 C | -12.8 dBm | fails (no figure printed, the trims end at their range) |  | -5.5 / -4.9 dBm | open |
| harmonic_port3 (project row), 59 GHz at port 3 | at most 1.5 mV | 3.1 mV | no figure | no figure | 3.10 / 3.42 / 3.24 mV | open |
| compression_rise (project row), 3 dB past the 1-dB drive | at least 0 dB | 2.2 dB | no figure | no figure | 1.91 / 2.06 / 1.89 dB | open |
| cutoff (project row), least collector current over its mean | at least 0.05 | 0.23 | no figure | no figure | 0.23 / 0.41 / 0.22 | open |
| vce_peak, at the 1-dB drive | at most 1.6 V at fast |  |  | no figure at -20 and 85 C | 1.463 V at fast -20 C | open |
| saturation, Gm2 lower devices | at most 0.4 V at slow -20 C |  | no figure |  | 0.361 V | open |
| supply_power, idle | at most 120 mW | 113.8 mW |  |  | 111.1 mW | met |
| ring_gain | at most -6 dB | | | | model, not built | open |
| op1db | at least -3 dBm at slow | | the transistor amplifier fails the row at 85 C | | model, not built | open |
| model_agreement | at most 1.0 dB | | | | model, not built | open |

The drawn core carries 36 to 390 fF of wiring on each radio-frequency node
against the schematic's estimates of 2 to 6 fF. The coils were retuned to
resonate it (design notes, "Drawn core: wiring capacitance on the tuned nodes"),
which keeps the cancellation and the isolation at typical and slow, but the
lower coils cost 7 dB of tone gain at 29.5 GHz and 13 dB of the least S21 in
band, the isolation of about 31 dB echoes
through the ring as S11 and S22 above 0 dB, and at fast (and in 7 of the 20
mismatch samples) the trims end at their range. These rows stand open with
their figures. The rest of this section, the block budget and the plot, are
the schematic's figures of run R3.

The headroom bench finds the forward 1-dB drive at every corner and also runs
at slow -20 C and fast 85 C, for the saturation and collector-emitter rows.

Block budget against the plan, at 29.5 GHz. Gains are those of a lone
circulator between 50 ohm ports in the isolation bench (R3), so G23 is into
50 ohm and not into the gain amplifier's input. Currents are each device's
mean collector current in the headroom bench at the typical 1-dB drive (R3),
and the peak is the largest peak signal current over bias at slow 85 C
(design notes, "Transmit and node path current budget").

| Block or device | Plan | tt | slow | fast | Current, plan at tt | Current, tt | Peak over bias, slow 85 C |
|---|---|---|---|---|---|---|---|
| qcirc port 1 to port 2 (G12, 50 ohm) | 5.0 / 4.5 / 5.5 dB | 2.5 dB | 1.4 dB | 2.8 dB | | | |
| qcirc port 2 to port 3 (G23, into 50 ohm) | | -4.9 dB | -4.6 dB | -6.1 dB | | | |
| whole amplifier S21, least in band | 17.0 / 15.5 / 18.0 dB | 15.7 dB | 10.9 dB | 15.9 dB | | | |
| output pair | | | | | 16.1 mA tail | 14.0 mA tail | 0.56 |
| Gm2 buffers | | | | | 2 x 2.7 mA | 2 x 2.0 mA | 0.49 |
| cascodes (lower devices) | | | | | 2 x 4.0 mA | 2 x 4.3 mA | 0.59 |
| common-base pair | | | | | 2 x 1.6 mA | 2 x 1.5 mA | 0.58 |
| Gm1 input pair | | | | | 3.0 mA | 2.4 mA | 0.54 |
| each gain amplifier, with its bias | | | | | 4.0 mA | 4.9 mA (`make tb CELL=gamp`) | 0.54 |
| whole amplifier, idle | | | | | 120 mW | 111.1 mW | |

The gain holds its window at typical and fast but falls by about 3 dB at slow
and tilts toward 28 GHz, the noise figure is far above the specification's
9 dB, and the output 1-dB point at slow 85 C is 1.9 dB short of -3 dBm at
111 mW. Each of these has three recorded attempts in the design notes.

![S-parameters at typical](doc/sparam_tt.png)

The plot is generated by `make plots` (`doc/plots/sparam_wide.sp` and
`doc/plots/plot_sparam.py`) from the transistor schematics at typical, after
the same trim searches as the benches. The picture is that of the previous
revision (run R3, the coils tuned for the schematic), so `make plots` on these
sources, whose coils are tuned for the extracted core, no longer draws it. It
was not redrawn. The gain peaks at 16.5 dB near
29.3 GHz, and S11 and S22 stay below -2.5 dB from 10 to 50 GHz, with the
largest values at the low end of the sweep and near 24 GHz (-3.4 dB).

## Layout

The circulator core (`qc_core`) is drawn by `layout/qc_core.tcl`, a Magic
script for this core alone. Its devices are the kit's PCells (npn13G2, rppd,
rhigh, cmim, nmos, pmos and the substrate and well ties), written one GDS a
device and a mirror image of each by `layout/devices.py` in KLayout and read
into Magic read-only. The script places them and draws the wiring.

![qc_core layout](doc/qc_core_layout.png)

The antenna half (top) and the dummy half (bottom) are mirror images about the
horizontal axis, from the output pair's collectors through both Gm2 copies to
port 3. The output pair, the Gm1 pair beside it, the buffers and the cascode
lower devices sit in the rows next to the axis, with antenna and dummy units
alternating, so that the mirror swaps them column by column and each group
shares one centroid. Transistor units sit on rails of their own row. Each row
has a routing channel under it, radio-frequency nets run on trunks left of the
rows and bias and supply nets on trunks right of them, and every port,
including each coil's inner terminal, is a labelled pin on metal at the left
or right edge (`vcc` at the top of its trunk). Each antenna net and its dummy
twin run side by side, and their pins are mirror images. Tracks, trunks and
pins are as wide as their current at 2 mA/um. The dummy pad replica and the
dummy rppd sit beside the dummy capacitor, in the space that the antenna half
keeps free at the mirrored place, so that the dummy port stays one local net.

The core is 572 um by 1514 um, 0.87 mm^2 (`qc_core.area_um2` = 866,530 um^2 in
run R4). It is clean in the kit's KLayout DRC and matches its schematic in LVS
under `signoff run signoff/qc_core.toml`, which also runs the lone circulator's
isolation on the extracted core and the planted layout fault (the dummy pad
replica left out, caught by LVS). Every part of its N+ active outside the
n-well lies within 20 um of a substrate tie, as the latch-up rule LU.b asks; the
kit's deck checks that per active area, so it was measured part by part by a
KLayout script run outside the project (design notes, "Latch-up reach of the
output tail device"). The extraction is capacitance only; the
benches of `signoff/pierelay.toml` simulate it with each MOS device's fingers
merged back into one instance (`layout/merge_fingers.py`). The design notes
("Drawn core") give the extracted capacitance of each radio-frequency node and
the retuning of the coils.

## Ports

| Port | Direction | Description |
|---|---|---|
| ant_a, ant_b | RF | antenna ports, 50 ohm, AC coupled on chip, each with a 20 fF pad estimate |
| vcc, gnd | supply | 1.5 V plus or minus 5 %; benches feed it through 0.3 nH and 0.2 ohm |
| trim0 to trim3 | input | reference trim, static levels, trim3 the most significant bit; a high bit raises the current, code 8 is nominal |
| ctrim_a0 to ctrim_a5, ctrim_b0 to ctrim_b5 | input | amplitude trim of each circulator, static levels, bit 5 the most significant; a higher code raises the dummy copy's gain, code 48 equals the antenna copy's fixed setting |
| ptrim_a0 to ptrim_a5, ptrim_b0 to ptrim_b5 | input | phase trim of each circulator, static levels, bit 5 the most significant; a higher code adds capacitance on the dummy copy's cascode middle node, code 63 equals the antenna copy's fixed setting |

| Cell | Form | Ports |
|---|---|---|
| iref | xschem leaf | vcc gnd trim0 to trim3 ib_qa ib_qb ib_gf ib_gr |
| qc_core | xschem leaf | p1 p2 p3 vcc gnd ib ctrim0 to ctrim5 ptrim0 to ptrim5, and the inner terminal of each coil (la ld e1 x1 e2 x2 c1 c2 c3 c4 et tx lbt lbb lot lob lct lcb lmt lmb ltr) |
| gamp | xschem leaf | in out vcc gnd ib |
| coil | SPICE model (`spice/coil.spice`) | two terminals, parameter l; Q = 15 at 29.5 GHz, 2 fF per 100 pH to ground |
| qcirc | SPICE (`spice/qcirc.spice`) | p1 p2 p3 vcc gnd ib ctrim0 to ctrim5 ptrim0 to ptrim5; qc_core with its coils, the port 3 coil and trap coil, and the antenna pad estimate |
| pierelay | SPICE (`spice/pierelay.spice`) | ant_a ant_b vcc gnd, trim, ctrim and ptrim pins |

## Building and testing

The project needs ngspice, xschem, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, and
the sign-off command `signoff`, which judges every figure against the
specification's locked rows in `signoff/pierelay.limits.toml`. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, the list of what is not met or not built.

    make            # netlists from the schematics, then the function bench at tt
    make layout     # kit PCells, then the Magic script: build/layout/qc_core.gds
    make extract    # signoff extract of qc_core, fingers merged: build/layout/qc_core.pex.spice
    make layout-png # doc/qc_core_layout.png from the drawn core (KLayout in batch)
    make test       # netlists, layout, extraction, unit tests, both sign-off configurations, the pending list

`make sim BENCH=sparam CORNER=tt` runs one bench at one corner, and
`make tb CELL=iref` runs a leaf cell's own deck from `xschem/tb`. CI runs
`.ci/run`, which installs what it uses and calls `make test`.

`make -j4 crossings` runs the startup, isolation, stability and function
benches once, outside CI, at the crossings that the specification's ranges
allow beyond the three sign-off corners (`benches/crossings.toml`), and writes
their figures to `build/crossings/summary.txt`. The results are recorded in
the Crossings document.

`python3 -m measure.noise_groups RUN_FOLDER [fwd|rev]` splits the noise
bench's noise factor into groups (antenna, dummy, each buffer with its
resistors, cascodes, dump and trims, port 3 coil and trap, gain amplifier,
transmitting circulator, other) from the raw files that the bench writes into
its run folder.

The Python code in `measure/` (a raw-file reader, the headroom bench's
post-processing and the noise grouping) and `layout/merge_fingers.py`, with
tests in `tests/`, need numpy and pytest, and `make plots` needs matplotlib.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and of the first cut, and what covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix, the current budget and the recorded attempts.
- `doc/crossings.rst`: the benches run at the crossings of the specification's ranges.
