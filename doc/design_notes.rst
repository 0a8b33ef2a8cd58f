Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Antenna pad missing from the first circulator bench
----------------------------------------------------

The first bench of the circulator alone drove port 2 from a bare 50 ohm port,
while the dummy node carried its 20 fF replica of the antenna pad. The antenna
and dummy node voltages were 6 degrees off antiphase and the isolation was
15 dB. The pad estimate was moved into ``qcirc`` so that every bench carries it,
and the nodes came within 0.1 degree.

Tuning capacitors on the Gm1 tails
----------------------------------

Capacitors added to resonate the tail coils of the two Gm1 pairs were meant to
raise the tail impedance and balance the output pair. They made the balance
worse at every size tried, because they resonated below the band. The tails are
now an rppd and a 1 nH coil alone.

Port 3 gain after matching the antenna node
-------------------------------------------

Lowering the Gm2 buffer's shunt feedback to 100 ohm brought the antenna port to
-24 dB, but the gain from port 2 to port 3 fell to -5.7 dB. The buffer load was
raised to 115 ohm and the cascode degeneration lowered to 100 pH, which gives
1.0 dB at -26 dB of match.

Cancellation trim range
-----------------------

The first trim reference sat at the middle code of the dump string, which with
the exponential split of the dump device left only +2.7 % of range above the
typical setting. The fast corner's rppd dummy (45 ohm) needs more. The top
copy's fixed dump was lowered to 5 % (35 mV below the cascode base) so that the
typical optimum sits near code 9 of 31.

Quadrature residue at the corners
---------------------------------

With an amplitude trim alone, the best isolation of a lone circulator was
25.8 dB at the fast corner and 33.9 dB at the slow corner, against 50 dB at
typical. The cause is the rppd dummy's spread of plus or minus 10 %: with the
pad capacitance across it, a change of resistance also turns the dummy node's
phase. A 4-bit phase trim was added (switched MIM capacitors of 3 to 24 fF on
the bottom cascode's middle node, the top copy held at code 8). Searched at the
corner in runs made while designing, the same circulator reached 39 dB at fast
and 54 dB at slow.

Supply coupling in a lone circulator
------------------------------------

In the isolation bench the circulators are fed through the bench's 0.3 nH
supply estimate with no amplifier around them. The coils to vcc then returned
their RF current through 55 ohm of supply impedance, the leakage search ran to
the end of its range and the isolation was 9 dB. Each qc_core now carries
4 pF of its own decoupling, and the isolation at typical is 43.4 dB at code 9
(sign-off run of 2026-12-20).

Reference start-up sensing
--------------------------

The first start-up circuit of iref sensed the base node of the core with an
NMOS against a weak pull-up. During the supply ramp, coupling and a sub-uA
current lifted that node to about 0.55 V, which turned the sense on, so the
core stayed at zero at typical. The start-up now senses the core current
(a mirror unit against a long NMOS sink) and injects into the core through a
PMOS.

Comparison inside ngspice's let
-------------------------------

In ngspice's control language, ``>`` inside a ``let`` is an output redirection,
not a comparison. The start-up bench's settling test wrote a file named
``0.02`` and measured the raw deviation. The comparison is now written ``gt``.

Gain spread over the corners
----------------------------

The circulator's gains at 29.5 GHz, from a lone ``qcirc`` with its trims near
their typical codes, spread far more than the budget allows:

.. list-table::
   :header-rows: 1

   * - Corner
     - G12
     - G23
   * - slow
     - 2.0 dB
     - -1.6 dB
   * - typical
     - 5.8 dB
     - 0.5 dB
   * - fast
     - 8.6 dB
     - 1.7 dB

The Gm1 input pair alone moves by 3.4 dB between slow and fast. Its load is a
coil-peaked rppd that resonates with the output pair's input capacitance, which
follows the HBT corner and temperature, so the gain follows the resonance. The
gain amplifier, whose stages are set by emitter resistors and resistive loads,
moves by less than 1 dB. This is not fixed in the first cut. The remedy is to
set the circulator's stage gains by resistor ratios in the same way, with
lower-Q interstage tanks.

Large-signal latch of the ring
------------------------------

A 2 mA, 10 ps current kick at antenna A leaves the ring in a sustained
oscillation, near 29 GHz in runs made while designing. In the sign-off run of
2026-12-20 at typical, antenna B peaks at 0.18 V in the first nanosecond after
the kick and at 0.20 V three nanoseconds later. A 0.2 mA kick in the same run
dies away to 1.5e-7 of its first peak, and kicks of 0.02 and 0.6 mA did the
same in runs made while designing with an earlier version of the gain
amplifier. The small-signal loop is stable because each circulator cancels its
leakage to about -37 dB (43.4 dB of isolation against 6.4 dB of G12 plus G23).
Once the transmit stages compress, the two Gm2 copies no longer cancel, the
loop gain rises above unity and the compression itself holds the oscillation.
The ``kick`` bench now uses a 0.2 mA kick, which tests the linear loop as the
specification's row intends, and the 2 mA case is kept as the project's own row
``kick_large``, listed as unmet. The fix belongs with the compression work of
the transmit stages (design review D4, D5 and S3).

Noise of the Gm2 buffers
------------------------

The whole amplifier's noise figure at typical is 18.2 dB against 9 dB, and a
lone circulator's from port 2 to port 3 is 17.1 dB. In the lone circulator the
two Gm2 buffers give 52 % of the output noise, the two cascode lower devices
18 %, the buffers' feedback resistors 11 % and the dummy rppd only 1 %. Each
buffer is a two-unit HBT at 1.15 mA on a 25 ohm node (the antenna in parallel
with the buffer's own 50 ohm input), so its base resistance and collector shot
noise are large against the source, and the gain from port 2 to port 3 is only
0.5 dB, so the gain amplifier adds its own share. With eight-unit buffers the
lone circulator's noise figure fell to 11.3 dB, but the buffer current rose to
1.9 mA, the gain from port 2 to port 3 to 6.7 dB and the antenna match fell to
-16 dB. The buffer needs a redesign with a noise match to the node, which is
not done in the first cut.

Memory of the trim searches
---------------------------

Every operating point, AC and S-parameter run of a trim search kept its plot in
ngspice, so a whole-amplifier bench grew to more than 3 GB during its search.
With eight benches at once the machine ran out of memory and the kernel ended
one of them. Each search now frees its analysis plots once it has read the
leakage. The function bench then stayed near 27 MB through its search.

Tuning below the band
---------------------

A sweep of the whole amplifier at typical from 10 to 50 GHz (``make plots``)
shows the gain peaking at 18.9 dB near 22.8 GHz, so the band sits on the
falling slope (1.4 dB of tilt from 28 to 31 GHz), and S11 and S22 reaching
+1.8 dB near 20.5 GHz. The gain amplifier is flat in the band (12.0 to
12.1 dB), while in a lone-circulator run made while designing G12 fell from
6.3 to 5.4 dB across it, so the Gm1 interstages resonate too low. Out of band the echo is no longer held down by the
cancellation trimmed at 29.5 GHz, and the ring-gain row from 1 to 60 GHz will
see it. Not fixed in the first cut.

Gain amplifier bias headroom
----------------------------

Mirroring every stage straight from the bias diode left at most 0.05 V across
the stage emitters, so a collector-emitter voltage passed 1.6 V at the fast
corner once the output swung. The bias now goes through two unit copies of the
bias diode, a 1:4 PMOS mirror and a two-unit replica, which leave room for an
emitter drop in every stage. The first PMOS mirror (4 by 1 um units) left
saturation at the slow corner with the currents 25 % low; the units are now
40 by 0.3 um.

Gain amplifier output stability
-------------------------------

A plain tanked output stage gave an S22 above 0 dB and a mu of 0.87, because
the collector-base capacitance fed back into an inductive base source. A
resistor and capacitor from the output collector to its base, with resistive
loading of the interstage tanks, brought mu above 1 at every corner.

Gain amplifier gain spread
--------------------------

The first cut of the gain amplifier spread by 7 dB from slow to fast, set by the
intrinsic emitter resistance of single-unit devices. Four-, four- and
eight-unit devices with rppd degeneration, and a base resistor in the replica
that raises the stage currents when beta falls, hold it within 0.5 dB of
12 dB at tt, slow and fast (``make tb CELL=gamp``).

Gain amplifier with an inductive input
--------------------------------------

A later revision of the gain amplifier replaced the 43 ohm resistive input
termination by an inductively degenerated input, which brought the cell's own
noise figure to 6.4 dB at typical. Placed in the whole amplifier it lowered the
typical tone gain to 9.6 dB (``make sim BENCH=function CORNER=tt``), so the
resistive-input version stays in this cut and the noise work of the whole
amplifier takes the input up again.

Bias of the merged circulator core
----------------------------------

The transmit and receive halves of qc_core were first designed apart, each on
its own 50 uA reference input. When they were merged onto one ``ib`` pin, the
receive replicas hung on the transmit master mirror, whose 700 kohm resistor
raises every mirrored current when beta falls. The receive currents rose with
it and the whole amplifier drew 155 mW at typical. The receive half now keeps
a plain diode (``XQbias``) on ``ib``, and the transmit half takes its own
50 uA copy into ``ibt`` through ``XQtf`` and a PMOS mirror, so each half keeps
the bias tracking that it was designed with.

Port 3 loaded to a Q of 6
-------------------------

The first gain amplifier of this revision was designed against 100 fF at
port 3. In the assembled circulator port 3 carries the collectors of the 32
upper cascode units and the 59 GHz trap, about 265 fF with 1.08 kohm at
typical, and the amplifier's 205 ohm input then left the node at a loaded Q
near 6. The forward gain came out narrow, with a least S21 of 4.3 dB in band at
typical. The gain amplifier's first stage is now a shunt-feedback stage of six
units whose input real part (about 55 ohm at the node) comes from its own
feedback, and the port 3 coil was lowered from 100 to 86 pH. In the cell's own
harness the node's loaded Q is 2.4 to 3.1 from omega C R and 3.9 to 4.3 from
the 3 dB width over the three corners. Stage 2 was then retuned
(emitter coil 758 to 470 pH, collector coil 972 to 850 pH, stage 1 collector
coil 1016 to 950 pH) to bring the band back to its centre and the gain up by
about 3.5 dB.

Second harmonic at port 3
-------------------------

The antenna and dummy nodes swing in antiphase, so the two Gm2 copies cancel
the transmit fundamental at port 3 but add their second harmonics in phase.
Without a trap a receive-branch harness put several mV of 59 GHz on port 3 at
the transmit swing, against the project's 1.5 mV row. A series trap (60 pH and
121 fF to ground, resonant at 59 GHz) now sits on port 3 in every circulator.
Its loss shows in the noise breakdown under "port 3 coil and trap".

Amplitude trim range in the mismatch samples
--------------------------------------------

With the antenna copy's dump held at code 32 of a string with 2.8 mV steps,
the dump took 6 % of the antenna copy's cascode current, and the dummy copy
could rise by only about 6 % above the antenna copy. In the isolation bench's
mismatch samples one sample ran its amplitude code to 63 with the leakage
still falling. The steps are now 2.4 mV (segments of 47 ohm a unit weight), so
the held code takes 10 % and the dummy copy can trim about 10 % up and 60 %
down. In the isolation bench at typical (``make sim BENCH=isolation
CORNER=tt`` of 2026-12-21) the 20 samples ended at amplitude codes 25 to 40,
and every sample printed its isolation.

A save command in the headroom bench
------------------------------------

The headroom bench reads the collector current of every biased HBT. Once a
``save`` of any vector appears in a deck, ngspice keeps only the saved vectors
from the first operating point on, so the trim searches lost the node voltages
that they read. The bench now sets ``.option savecurrents`` and its first
control block saves everything. The other benches carry no ``save``.

Trim search by a local model
----------------------------

A coordinate search over two 6-bit trims in each circulator took more than
forty AC runs, and with the leakage taken as the largest of 28, 29.5 and
31 GHz it could stop on a ridge. The search now measures the leakage at the
centre codes and one step of each trim, fits a linear model of the complex
leakage at the three frequencies, takes the model's best code on the whole
grid, and repeats from there at most three times before a polish over the four
neighbours. It needs 14 to 16 AC runs a circulator.

Noise of the upper cascode devices
----------------------------------

In the noise bench at typical, with a 140 pH middle-node coil (``make sim
BENCH=noise CORNER=tt`` of 2026-12-21), the upper cascode devices of the receiving
circulator give the largest single share of the noise factor (13 of 41), more
than the lower devices (5.3) or the buffers (1.6). Their noise voltage drives
a current into port 3 through the middle node's capacitance, which the lower,
upper and dump units load together. The middle-node coil resonates part of it.
In quick noise runs of the assembled netlist outside the sign-off (fixed trim
codes, typical), the forward noise figure was 16.3 dB with 140 pH, 15.7 dB with
80 to 100 pH, and rose again to 19.6 dB at 45 pH. The coil is now 90 pH.

Upper cascode bases on the supply
---------------------------------

The receive branch's upper cascode devices first had their bases on vcc. The
stability bench feeds vcc through 0.3 nH, and that inductance in the bases of
the common-base devices gave the lone circulator, from port 2 to port 3, a
least mu of 0.9925 at 16 GHz at the fast corner (1.004 at 15 GHz at typical)
in the sign-off run of 2026-12-21 that preceded the fix. In quick runs of the
lone circulator outside the sign-off, more decoupling on vcc only moved the
dip, and a damping resistor in series with the decoupling made it worse. The
bases now sit on their own node behind a small rppd from vcc with a local
capacitor to ground, and the least mu of the branch is the passive value near
1 GHz (``make sim BENCH=stability CORNER=fast``: 1.017, set by the gain
amplifier at 60 GHz). With 2 pF the whole amplifier lost about 1 dB of gain
(S21 at typical 15.0 dB least in band in the sign-off run that followed),
because the capacitor's impedance stays in the common-base devices' bases. The
capacitor is now 8 pF, which in quick runs of the assembled netlist restored
all but 0.2 dB of that gain and kept the branch's least mu at the passive
value.

Phase trim range in the whole amplifier
---------------------------------------

In the sign-off run of 2026-12-21, mismatch sample 7 of the S-parameter bench
ended its phase search for circulator A at code 0, so the bench printed no S11
or S22 for it. The isolation bench's search on the same sample stopped at
code 1. The phase codes of the 40 circulators spread over 1 to 50 with a
spread of about 12 codes, so the middle code left about 2.7 spreads on either
side. The MIM capacitors of both phase banks and their switches were scaled by
1.3, so the steps are about 2.4 fF and the range covers about 3.5 spreads.

Transmit and node path current budget
-------------------------------------

Every device on the transmit path and on the antenna and dummy node paths is
sized so that its peak signal current stays below 0.7 of its bias at slow
85 C. The table gives each device's bias (its mean collector current, a unit
instance's for the circulator and the whole device's for the gain amplifier)
and its least collector current over the cycle, both at the forward 1-dB drive
at slow 85 C (-17.8 dBm available, -4.9 dBm out), from the headroom bench's
post-processing of the transmitting circulator (qcirc_b) and the forward gain
amplifier in the sign-off run that the README's results table cites. The peak
signal current is taken as the bias less the least current.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Bias
     - Least current
     - Peak signal over bias
   * - gamp stage 1 (xq1)
     - 6 in one device
     - 1.47 mA
     - 0.75 mA
     - 0.49
   * - gamp stage 2 (xq2)
     - 2 in one device
     - 1.57 mA
     - 0.84 mA
     - 0.47
   * - gamp stage 3 (xq3)
     - 2 in one device
     - 2.34 mA
     - 1.07 mA
     - 0.54
   * - common-base device (xq1)
     - 2
     - 0.96 mA
     - 0.41 mA
     - 0.58
   * - Gm1 input pair (xq3, xq4)
     - 4 a side
     - 0.48 mA
     - 0.22 mA
     - 0.54
   * - output pair (xq5, xq6)
     - 6 a side
     - 1.69 mA
     - 0.75 mA
     - 0.56
   * - Gm2 buffers (xqbt, xqbb)
     - 8 each
     - 0.27 mA
     - 0.14 mA
     - 0.49
   * - cascode lower devices (xqlt, xqlb)
     - 32 each
     - 0.15 mA
     - 0.060 mA
     - 0.59
   * - cascode upper devices (xqut, xqub)
     - 16 each
     - 0.26 mA
     - 0.11 mA
     - 0.59

No device comes near cut-off at the 1-dB drive, so the compression comes from
the stages' own curvature and not from clipping. At -3 dBm, 1.9 dB above that
output, the same ratios would reach 0.6 to 0.75, which is why the 1-dB point is
the row that gives way (see "Output 1-dB point, three attempts").

Output 1-dB point, three attempts
---------------------------------

The plan's class A budget for -3 dBm at slow 85 C is 124 to 141 mW against the
120 mW row. Three attempts were made on the design of the sign-off run of
2026-12-21 (baseline: -6.46 dBm at slow 85 C, 109.9 mW at typical). Each was
run in its own copy of the tree with ``make sim BENCH=headroom CORNER=slow``
and ``make sim BENCH=power CORNER=tt``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 1-dB point, slow 85 C
     - Idle power, typical
     - Outcome
   * - 1, node real part raised
     - Gm2 buffer base resistors from 95 to 190 ohm (and the buffer replica's
       resistor with them)
     - -5.04 dBm
     - 109.9 mW
     - Not taken. The gain rose with the node impedance, and S21 at typical
       reached 18.3 to 19.3 dB, above the 18 dB window, with S11 at -7.2 dB.
   * - 2, class AB output pair
     - Output tail current source replaced by a resistor for 30 % less idle
       current, the port 3 trap kept
     - -9.57 dBm
     - 100.1 mW
     - Not taken. The pair's expansion did not make up for the lower idle
       current.
   * - 3, current moved to the stage that compresses first
     - Gain amplifier first stage from 17 to 25 mirror units (about 0.86 to
       1.3 mA at typical), the stage with the least current ratio (0.42) at
       the 1-dB drive
     - -4.86 dBm
     - 111.1 mW
     - Taken. S21 at typical rose from 15.5 to 16.3 dB least in band, the
       flatness fell from 0.87 to 0.64 dB and the noise figure stayed at
       15.6 dB.

The row stays open at the figure of the design as built (README, results
table). The remaining gap comes from the gain at slow, which is about 3 dB
below typical, and from the 10 mW left under the power row.

Noise figure, three attempts
----------------------------

The specification's 9 dB is far from the receive branch that the transmit
swing allows. The Gm2 transconductance is held near 15 mS by the antenna
node's swing, so the antenna's own noise reaches port 3 as the shot noise of
about 0.24 mA, while the branch's own devices and the port 3 node add several
times more. Each attempt is given with the run that measured it, at 29.5 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise figure, typical
     - Run
   * - 1
     - Eight-unit buffers with inductive degeneration, cascodes of 32 lower
       and 16 upper units, port 3 into the first revision of the gain
       amplifier (200 ohm capacitive-feedback input)
     - 16.5 dB
     - ``make sim BENCH=noise CORNER=tt``, 2026-12-21, before the gain
       amplifier's shunt-feedback input
   * - 2
     - Gain amplifier with a shunt-feedback first stage (a cold 55 ohm input)
       and the wider amplitude trim
     - 16.3 dB
     - ``make sim BENCH=noise CORNER=tt``, 2026-12-21
   * - 3
     - Middle-node coil of the cascodes from 140 to 90 pH, which resonates
       more of the node that couples the upper devices' noise into port 3
     - 15.6 dB (slow 17.1 dB, fast 15.0 dB)
     - sign-off run of 2026-12-21 before the stability fix

The row stays open at the figures in the README's results table. The next
steps would be fewer dump units on the middle node (the dump carries only the
trim's share of the current but all of its capacitance) and a buffer with a
noise match to the node instead of a base resistor, which the transmit swing
makes hard (design review P1, P2).

Gain window, three attempts
---------------------------

The gain window of 15.5 to 18 dB holds at typical and fast but not at slow,
where the gain in band falls by 3 to 5 dB and tilts toward 28 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least S21 in band, tt / slow / fast
     - Run
   * - 1
     - Gain amplifier with its shunt-feedback input, port 3 coil 86 pH
     - 12.0 dB at tt
     - ``make sim BENCH=sparam CORNER=tt``, 2026-12-21
   * - 2
     - Stage 2 of the gain amplifier retuned (emitter coil 470 pH, collector
       coil 850 pH, stage 1 collector coil 950 pH)
     - 15.5 / 10.2 / 15.6 dB
     - sign-off run of 2026-12-21 before the stability fix
   * - 3
     - Gain amplifier first stage at 25 mirror units
     - 16.3 dB at tt
     - ``make sim BENCH=sparam CORNER=tt`` in the attempt's copy of the tree

In quick runs of the assembled netlist with the ring opened (the reverse gain
amplifier's input moved off port 3), the slow corner's tilt comes mostly from
the port 3 node, whose capacitance grows by about 14 % at slow, and from the
gain amplifier, whose gain falls by about 1 dB at slow in its own harness. A
76 pH port 3 coil cut the slow tilt from 5 to 2 dB but lowered the gain at
every corner by about 2.3 dB, so it was not taken. The remedy that remains is
the plan's: the circulator's stage currents tracking the HBT corner more
strongly, so that the slow corner keeps its gain.

Sign-off run time
-----------------

With the larger circulator (eight-unit buffers, 32 lower and 32 dump units a
copy) a whole-amplifier time step costs about four times what it did in the
first cut, and the first sign-off run of this revision took 36 minutes on
8 cores with its start-up bench still stepping at 2 ns through 20 us. The
benches were changed without changing what they judge. The start-up bench
steps at most 5 ns (10 ns ended one run at slow in a time-step failure in the
reference), the function, kick and headroom transients step at 1 ps, and the
headroom bench finds the 1-dB drive by secant steps on the logarithm of the
compression, stopping within 0.05 dB of 1 dB, instead of a seven-step
bisection (two or three transients instead of eight). The lone circulator
that gives the antenna port's own reflection (design review D1) moved from the
S-parameter bench, where it made every step of the trim searches a third
larger, into the isolation bench, which simulates two lone circulators anyway.
The next sign-off run took 24.5 minutes.

Receive noise by group
----------------------

The forward noise figure at 29.5 GHz of the design as built, split into
groups with ``python3 -m measure.noise_groups`` from the noise bench's run
folders of the sign-off run of 2026-12-21 that the README's results table
cites. Each share is the group's output noise over that of the 50 ohm source,
so the shares add up to the noise factor F. All groups but the gain amplifier,
the transmitting circulator and "other" are devices of the receiving
circulator (qcirc_a).

.. list-table::
   :header-rows: 1

   * - Group
     - Typical
     - Slow
   * - antenna (the source)
     - 1.00
     - 1.00
   * - dummy rppd
     - 1.05
     - 1.16
   * - top buffer with its resistors and coils
     - 4.18
     - 5.13
   * - bottom buffer with its resistors and coils
     - 4.22
     - 4.84
   * - cascodes, lower and upper, with their coils
     - 15.79
     - 26.16
   * - dump devices, dump strings and phase switches
     - 4.06
     - 4.26
   * - port 3 coil and trap
     - 1.46
     - 1.84
   * - gain amplifier (gamp_f)
     - 2.50
     - 3.55
   * - transmitting circulator (qcirc_b)
     - 1.30
     - 2.65
   * - other (reference, reverse gain amplifier, bias)
     - 2.13
     - 3.40
   * - F (noise figure)
     - 37.7 (15.8 dB)
     - 54.0 (17.3 dB)

The cascodes dominate. At typical their upper devices give 7.5 and their
lower devices 5.2 of the 15.8, and the buffers' 150 pH collector coils give
2.4 of each buffer group's 4.2.

Second harmonic at port 3, attempts
-----------------------------------

The project's row allows 1.5 mV of 59 GHz at each port 3 at the 1-dB drive,
and the design as built gives 3.1 to 3.4 mV (README, results table). The
59 GHz at port 3 comes from the common-mode second harmonic on the antenna and
dummy nodes, which the two Gm2 copies add. The attempts on that source were
made on the transmit path alone, in its own harness at slow 85 C at the
transmit swing, while it was designed, and the figures are the 59 GHz on the
antenna and dummy nodes together:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 59 GHz on the nodes
     - Outcome
   * - (before)
     - output tail coil 400 pH
     - 4.2 mV
     -
   * - 1
     - output tail coil 800 pH
     - 3.5 mV
     - Not taken: its dc drop pushed the NMOS tail toward triode and cost
       1 mA at slow.
   * - 2
     - series trap of 20 fF from each node to a 180 pH coil to ground
     - 3.9 mV
     - Not taken.
   * - 3
     - 800 pH coil in the Gm1 tail
     - second harmonic on the Gm1 collectors 6 % lower
     - Not taken: it moved the node balance to +0.6 dB and 3.5 degrees.

With an ideal output tail the level rose to 4.4 mV, so the path is the second
harmonic that the single-ended Gm1 drive leaves in common mode on the Gm1
collectors, coupled to the nodes through the output pair's collector-base and
neutralization capacitors. The series trap on each port 3 is what was kept.
The row stays open. No attempt was made yet on the whole amplifier, and none on
the S11 and S22 of the mismatch samples, whose echo follows from 41 to 49 dB of
isolation in band against 2 x 16 dB of gain (design review P3).

Drawn core: wiring capacitance on the tuned nodes
-------------------------------------------------

The schematics carried wire loads of 2 to 6 fF on the radio-frequency nodes.
The first drawing of the core (rows of devices with a routing channel under
each row and every net that leaves its channel on a trunk at the left edge)
extracted 93 fF on c1, 150 fF on c3, 130 fF on each antenna and dummy node,
130 fF on the buffer collectors, 145 fF on port 3 and 360 to 680 fF on the
cascode middle nodes. The c1 tank (1126 pH) resonates with 26 fF in all, so
every tank fell far below the band: the lone circulator's antenna port reflected
-0.5 dB, its G12 was -27 dB, and the cancellation trims ended at their range
with no figures.

What was changed in the drawing, each measured by extraction:

- Transistor units sit on rails of their own row (emitters on metal3 over the
  emitter pads, collectors and bases on metal4 beside them) in place of one
  metal2 stub a terminal through the whole channel. A collector stub beside an
  emitter stub had put 190 fF between each cascode's middle node and its
  emitter.
- Radio-frequency nets run on trunks left of the rows and bias and supply nets
  on trunks right of them, so the ports of the coils sit on the left edge next
  to their trunks. The long metal3 leads of the port pins had crossed every
  bias trunk.
- Tracks and trunks are as wide as the current of their own row or of the whole
  net (2 mA/um, the kit's figure for metal2 to metal5 at 105 C), not as wide as
  the largest current anywhere.
- The Gm1 pair, its emitter resistors and its tail device moved into the rows
  next to the axis beside the output pair (the tail node fell from 152 to 85 fF),
  and each phase-trim capacitor sits beside its switch, whose drain leaves in
  the same channel as the capacitor's bottom plate. On long trunks those nodes
  had carried enough capacitance to ground to make the switches ineffective.

The nodes of the final drawing (extracted with parasitics "c", antenna copy
against dummy copy):

.. list-table::
   :header-rows: 1

   * - Node
     - Antenna side
     - Dummy side
     - Difference
   * - antenna and dummy node (la, ld)
     - 156.1 fF
     - 157.7 fF
     - +1.6 fF
   * - port 2 and the dummy port (p2, dp), without the pad and its replica
     - 36.5 fF
     - 33.4 fF
     - -3.1 fF
   * - Gm1 collectors (c3, c4)
     - 124.9 fF
     - 123.5 fF
     - -1.4 fF
   * - output pair emitters (e5, e6)
     - 164.4 fF
     - 164.5 fF
     - +0.1 fF
   * - buffer bases (bt, bb)
     - 86.9 fF
     - 92.4 fF
     - +5.5 fF
   * - buffer collectors (lot, lob)
     - 111.2 fF
     - 113.7 fF
     - +2.5 fF
   * - cascode bases (glt, glb)
     - 196.2 fF
     - 198.8 fF
     - +2.5 fF
   * - cascode middle nodes (mt, mb)
     - 383.3 fF
     - 387.1 fF
     - +3.8 fF
   * - cascode emitters (lct, lcb)
     - 253.0 fF
     - 253.2 fF
     - +0.2 fF

The antenna and dummy nodes couple to each other by 25.7 fF. Port 3 carries
128 fF and the Gm1 tail 85 fF. The total wiring capacitance of the core is
11.0 pF, of which most sits on the supplies.

The coils, which stay outside the core, were retuned to resonate the extracted
capacitance at 29.5 GHz, L_new = 1 / (1 / L_old + w^2 dC), where dC is the
extracted capacitance less the removed wire load:

.. list-table::
   :header-rows: 1

   * - Coil
     - Schematic
     - Drawn core
   * - e1, e2 emitter chokes
     - 1 nH
     - 576 pH
   * - c1, c2
     - 1126 pH
     - 265 pH
   * - c3, c4
     - 353 pH
     - 144 pH
   * - output tail
     - 400 pH
     - 85 pH
   * - antenna and dummy nodes
     - 270 pH
     - 112 pH
   * - buffer degeneration
     - 730 pH
     - 225 pH
   * - buffer collectors
     - 150 pH
     - 97 pH
   * - cascode degeneration
     - 120 pH
     - 59 pH
   * - cascode middle nodes
     - 90 pH
     - 81 pH
   * - port 3
     - 86 pH
     - 63 pH

A lower coil for the same resonance has a lower parallel resistance at the same
Q, so the stage gains fall. A coordinate search on the lone circulator's gains
(the sum of the least G12 and the least G23 of 28, 29.5 and 31 GHz) found
3.6 dB more, mostly by lowering the antenna coil to 87 pH and the port 3 coil
to 58 pH, but it moved the cancellation null out of the trims' range, so it
was not taken. The nodes still carry twenty to a hundred times the
schematic's estimates. What remains is a drawing whose radio-frequency nodes are local:
each interleaved array with its capacitors and coil ports beside it, rather
than rows spread over the whole core and joined on trunks.

Drawn core: cancellation
------------------------

On the first retuned drawing the trims ended at their range in every bench,
and forcing the codes moved the leak only between -15 and -22 dB. The node
voltages at 29.5 GHz showed why: the Gm1 collectors were 137 degrees apart
instead of 185, and the antenna and dummy nodes 169 degrees, because the Gm1
tail node carried 152 fF and took part of the first pair's signal. With the
Gm1 pair beside the output pair (85 fF on the tail) and the coils retuned,
the trims null inside their range.

The drawing also has to give both copies the same neighbours. With one trunk
a net, a dummy net's trunk always sat one place further out than its antenna
twin, and port pins shared bands with unrelated pins: the dummy copy carried
4 to 8 fF more on each receive node, and the dummy cascode emitter coupled
26 fF to port 3 against 0.6 fF for its twin. Each antenna net and its dummy
twin now run side by side with 5 um to the next pair, the receive nets sit
nearest the rows and the transmit nets outside them, with a gap between the
groups in every channel, and a pair's port pins are mirror images. The dummy
pad replica and rppd moved next to the dummy capacitor, with the same space
kept free in the antenna half, and the replica's plates were swapped so that
the dummy port is one local net (33.4 fF against 36.5 fF on port 2).

The antenna copy's fixed trim settings moved from code 32 to code 48 for the
amplitude and 63 for the phase, so that the dummy copy's trims null inside
their range (41 and 48 in the isolation bench at typical in run R4). At fast,
in 7 of the 20 mismatch samples and in the whole-amplifier searches at slow,
they still end at their range, and those benches print no figure.

Drawn core: simulation time
---------------------------

Magic extracts every MOS finger as an instance of its own: 252 instances for
the core's 35 MOS devices, of which the 93-finger output tail alone is 93 PSP
evaluations a time step. A lone circulator's operating point and AC sweep took
1.9 s against 0.8 s for the schematic. ``layout/merge_fingers.py`` merges the
fingers of each device back into one instance (widths and junction areas add,
ng counts them) and keeps every other line of Magic's netlist, the wiring
capacitance included. The same run then took 0.9 s. The benches simulate the merged
netlist (``extracted`` in the models configuration), which the sign-off
matches against the schematic like Magic's own.

Drawn core: sign-off run time
-----------------------------

With the extracted core (fingers merged) in every bench, the first whole run
of this revision (R4) spent 59 minutes in its benches and 19 minutes in its two
planted faults on 8 cores, part of that time beside another run. Most of it
went into benches whose trims had ended at their range: they printed no figure
but still ran their transients, the headroom bench for up to 26 minutes at one
corner. The function, kick, noise and headroom benches now run their analyses
only when the trims found a null, which changes no figure, since such a run
prints none. The start-up bench, 20 us in steps of at most 5 ns, takes about
4 minutes a corner on the extracted core, and its planted fault (the
reference's start-up device removed) reruns it at every corner. ``.ci/run`` on
a clean clone of the revision with these benches took 61 minutes on 8 cores
(49 minutes of benches, 9 minutes of faults), against the 30 minutes that CI
aims at. The trim searches of the 40 mismatch samples, the start-up bench and
the headroom bench at typical are the largest parts. A drawing with smaller
node capacitance, whose trims null at every corner, would run every bench in
full, so the run time must be taken up with that drawing.

Drawn core: solver and search time
----------------------------------

Cause: with the extracted core, the whole amplifier is 5,677 equations, and
ngspice spent its time in two places (timed with ``rusage`` on the function
bench's deck at typical, run alone). Every operating point first ran the
direct Newton iteration to its limit of 100 iterations without converging, then
converged by dynamic gmin stepping in about 90 more: 3.4 s an operating point,
and a bench's trim searches make 30 to 50 of them. In a transient the default
sparse solver spent more than half of the time factoring the matrix: 15 s for
0.3 ns.

Fix: the amplifier's configuration sets ``noopiter``, so an operating point
starts at the same gmin stepping (1.0 s). The core's own bench keeps the
default: its lone circulator, fed by an ideal PTAT current, converges by the
direct Newton iteration in 12 iterations. The transient benches switch to KLU
just before their transient (4.8 s for the same 0.3 ns); their searches keep
the default solver, because under KLU the dynamic gmin stepping took about
1,080 iterations for the same operating point. The spice3 gmin stepping
(``gminsteps=10``) was tried for both solvers and dropped: it failed at typical
and 85 C with the trims at code 0, and on the lone circulator at 27 C. The
noise bench keeps the default solver throughout (KLU breaks .noise). The
reference trim is found by successive approximation from its top bit (a high
bit raises the current), then the code below the target and the one above it
are compared: six operating points in place of sixteen, with the same code
wherever the current rises with the code.

Each bench was rerun at typical with these changes (``signoff sim ... --corner
tt``): every trim code and figure equals that of run R4 to the printed digits,
except the kick decay ratios, 6.09e-8 and 1.605e-7 against 6.19e-8 and
1.608e-7, both far below their limit of 0.1. The core's own run now goes beside
the amplifier's in ``make test``. ``.ci/run`` on a clean clone of commit
0c9cb78 (run R5) took 16.5 minutes on 8 cores against 61 before (the spec group
13 minutes, the planted faults 3), exited 0 with SIGNOFF OPEN for both
configurations, and printed the same trim codes and figures as R4 in every run,
the 40 mismatch samples included, the two kick ratios above excepted. A second
clean-clone run, of commit b62bd89 (the core's configuration back on the
default operating-point strategy), took 17 minutes and printed the same
figures, core_isolation's in the seventh digit.

Headroom post-processing on the extracted core
----------------------------------------------

The headroom bench's post-processing found the cascode lower devices by their
schematic names (xqlt, xqlb), which the extracted core does not keep, so it
stopped with an error at typical in run R4. A lower device is now also known by
its emitter's coil net (lct or lcb), with a test on a numbered device, and the
bench says "headroom: no figures" when it skips its search, so that the
post-processing reads no missing file.

Latch-up reach of the output tail device
----------------------------------------

The output pair's tail device (Mt, 93 fingers, 82 um of N+ active) had its
substrate tie on its left end only, so about 46 um in the middle of its active
area lay more than 20 um from any substrate tie, against the kit's latch-up
rule LU.b, which bounds the distance from any part of N+ active outside the
n-well. The kit's KLayout deck as the sign-off runs it passed the core, because
it flags an active area only when no part of it comes within reach. The tail
now has a substrate strip along its grounded sources, in the channel margin
below its row, tied to each source stub on via1. Measured part by part on the
drawn core (a KLayout script run outside the project, with the deck's 20 um
sizing), every part of N+ active outside the n-well is now within 20 um of a
substrate tie. The strip moves no row: of the extracted capacitances only those
of the gate net gt (+1.6 fF), the tail node tx (+0.4 fF) and the bias net br3
(+0.1 aF) changed, and function_tt (signoff sim at typical) and the core's
isolation (signoff run of its configuration) printed the same figures as
before, 9.320 dB and 28.8 dB.
