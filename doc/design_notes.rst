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
