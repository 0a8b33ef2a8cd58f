Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second review of the plan added the cases S1 to S3.
The first whole-amplifier cut was then measured and its misses traced (R1 to
R7), and the plan revised for them was reviewed again (P1 to P5). Each finding
is listed with the bench, row or test that now covers it and its state. The
states of D1 to S3 are those after the first cut, and the states of R1 to P5
those of the circuit closed over the corners (transistors on the schematics,
run R3); the section after the table gives them on the drawn core. A state of "open" means the
covering row runs in CI and is listed in ``signoff/pending`` until it is met.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - D1
     - The echo through the ring (S21 + S12 + e) puts S11 and S22 above 0 dB
       when the cancellation residue is only about -31 dB.
     - blocker
     - Each circulator has a cancellation trim, searched in every bench. The
       antenna node is matched to -20 dB or better so that the echo may reach
       -10 dB.
     - ``sparam`` rows s11 and s22 at every corner, with the lone circulator's
       antenna reflection printed by the ``isolation`` bench (lone_s22_max_db).
       Met at every corner; on the mismatch samples see P3.
   * - D2
     - A fixed rppd dummy (45 ohm at the bcs corner) against the fixed 50 ohm
       antenna leaves -23 dB of residue, 15 dB of isolation and -5 dB of ring
       gain at the fast corner.
     - blocker
     - Calibration of the amplitude trim, and of the phase trim added for S1.
     - ``isolation`` rows at every corner and in 20 mismatch samples. The
       ring-gain row waits for the model. Open.
   * - D3
     - The gain columns of the budget did not add up, and band-edge droop and
       ring ripple were not budgeted.
     - blocker
     - Columns that add, stagger tuning for a 0.5 dB band-edge droop, and a gain
       window of 15.5 to 18 dB.
     - ``sparam`` S21 and S12 at 28 and 31 GHz at every corner. Open: the block
       gains spread by several dB between the slow and fast corners (design
       notes, "Gain spread over the corners").
   * - D4
     - The transmit stages were biased below what -3 dBm needs.
     - blocker
     - Degenerated output pair, transmit currents from the swing at 85 C, class
       AB allowed, power judged at idle.
     - ``headroom`` op1db_dbm on the transistors, ``power`` at typical. The
       model row waits for the model. Open.
   * - D5
     - The Gm2 cascodes cut off at the 1-dB drive, and the lower device
       saturates at slow -20 C.
     - serious
     - 4 mA a cascode at typical, low buffer gain, cascode upper bases at vcc.
     - ``headroom`` vbc_lower_max_v at slow -20 C, with each cascode's least
       collector current printed. Open.
   * - D6
     - A dead reference passes rows: an unbiased circulator isolates well, a
       dead ring decays and draws little power.
     - serious
     - Every bench prints the reference current and its trim codes, and prints
       no figure when the current is more than 5 % from its target or a code
       sits at the end of its range short of its target.
     - Faults ``no_startup`` (fails startup) and ``dead_reference`` (fails
       isolation_mid). Both caught in the sign-off run.
   * - D7
     - The noise budget left out the transmit chain's noise leaking through the
       circulator, ``(F_rev - 1) G |S31|^2 / G23``.
     - serious
     - The residue after calibration makes the term small.
     - ``noise`` at every corner. Open.
   * - D8
     - The specification's wording puts the common-base pair on the antenna
       node, where it would take as much transmit current as the antenna.
     - minor
     - The pair stays at port 1, as in the reference bi-directional amplifier
       paper (Section II.B).
     - None by bench. The ``power`` row would reject the literal reading.
   * - S1
     - An amplitude-only trim leaves the quadrature part of the residue. A 10 %
       rppd spread at the dummy shifts its phase by about 1 degree, so the best
       isolation of a lone circulator at the fast corner was 25.8 dB and the
       residue -37 dB, too much for the echo.
     - blocker
     - A 4-bit phase trim (switched MIM capacitors on the bottom cascode's
       middle node, the top copy held at the middle code) searched together
       with the amplitude trim. In runs made while designing, the same
       circulator then reached 39 dB at fast and 54 dB at slow in a search at
       the corner.
     - ``isolation`` and ``sparam`` at every corner. S11 and S22 in the
       mismatch samples are not run yet and are listed. Partly fixed.
   * - S2
     - Benches retrimmed at each corner's temperature and supply, which a
       tested part does not do.
     - serious
     - Every search runs at 27 C and 1.5 V on the corner's process, and the
       codes are then held while the figures are taken at the corner.
     - Every bench, through its search. Fixed.
   * - S3
     - At slow 85 C and -3 dBm the common-base pair and the output pair cut off
       on the budgeted currents.
     - serious
     - Gain moved from the gain amplifier into Gm1 (G12 of about 5.8 dB at
       typical instead of 4.5 dB), so port 1 takes less drive.
     - ``headroom`` op1db_dbm at slow. Open.
   * - R1
     - Noise figure 18.2 dB at typical. The two-unit Gm2 buffers, their
       resistors and the gain amplifier's 43 ohm input termination dominate.
     - blocker
     - Buffers of eight units with inductive degeneration, cascode devices of
       16 and 32 units, port 3 as a current interface into a shunt-feedback
       first stage with no resistive termination, and a middle-node coil of
       90 pH.
     - ``noise`` at every corner, with the breakdown by group from
       ``measure.noise_groups`` in the design notes. Open: 15.8 dB at typical, 17.3 dB at slow and 15.0 dB at fast, after three recorded attempts.
   * - R2
     - The ring collapses under a large signal: a 2 mA kick leaves a sustained
       oscillation and the output falls past its peak.
     - blocker
     - No device on the node paths cuts off at the 1-dB drive, a 59 GHz trap at
       each port 3, and a gain amplifier that rejects 59 GHz by more than
       20 dB.
     - ``kick_large`` at every corner, ``headroom`` rows compression_rise and
       cutoff at every corner. Fixed: kick_large decays to 3.5e-8, 1.4e-7 and 7.0e-8 (typical, slow, fast), the output still rises 1.9 to 2.1 dB 3 dB past the 1-dB drive, and the least collector current over its mean is 0.22 or more.
   * - R3
     - The output 1-dB point is 9 dB short at slow 85 C.
     - blocker
     - Degenerated Gm1 input pair, class A output pair on a tail current source,
       port 1 near 200 ohm, and the three attempts of the plan.
     - ``headroom`` op1db_dbm at slow 85 C (row op1db_transistors), ``power``
       at typical. Open: -4.9 dBm at slow 85 C at 111 mW idle (first cut -12.2 dBm), after three recorded attempts.
   * - R4
     - The gain follows the HBT corner: S21 10.0 dB at slow and 20.9 dB at fast.
     - blocker
     - Replica bias with base resistors in every stage, stage gains from
       resistor and coil ratios, tanks loaded to a Q of about 3.
     - ``sparam`` and ``function`` at every corner. Open at slow: least S21 in band 15.7, 10.9 and 15.9 dB (typical, slow, fast), after three recorded attempts.
   * - R5
     - HBT mismatch exceeds the trim ranges: 13 of 20 samples end a search at a
       range end.
     - serious
     - Buffers of 8 units, lower devices of 32, amplitude and phase trims of 6
       bits each with the antenna copy at the middle code.
     - ``isolation`` row isolation_mismatch at 20 samples, and the project's
       rows s11_mismatch and s22_mismatch on the same samples.
       isolation_mismatch met, 20 of 20 samples at 41.3 to 49.1 dB, with amplitude codes 25 to 42 and phase codes 10 to 48 of 63. s11_mismatch and s22_mismatch open (see P3).
   * - R6
     - The least mu was read at the low end of the sweep.
     - minor
     - The stability bench prints the frequency of the least mu.
     - ``stability`` at every corner, mu_min_ghz beside mu_min. Fixed:
       1.017 to 1.022 at every corner, once the upper cascode bases were moved off the supply (design notes).
   * - R7
     - A VSWR of 1.5 at one antenna puts S22 at the other above 0 dB, and both
       antennas mismatched make the ring oscillate.
     - note
     - The gain-control attenuator of later work.
     - The cascade model's antenna-mismatch tolerance in the datasheet. Open:
       the model is not built yet.
   * - P1
     - Holding every transmit device below 0.7 of its bias at -3 dBm did not fit
       the power budget.
     - blocker
     - A device-by-device budget from peak currents, port 1 near 200 ohm,
       cascode devices at 0.25 mA a unit or less, and the 1-dB point as the
       row that gives way after three recorded attempts.
     - ``power`` at typical, ``headroom`` at slow 85 C with every device's least
       current, saturation at slow -20 C. Power met at 111.1 mW and saturation at 0.361 V; every device stays at 0.59 of its bias or less at the slow 1-dB drive; the 1-dB point is open (R3).
   * - P2
     - A current port 3 does not by itself make the gain amplifier quiet.
     - serious
     - The first stage's input real part comes from its own feedback (a cold
       real part), with tuned input and output.
     - ``noise`` with its breakdown, ``stability`` of the gain amplifier. Open
       with the noise rows.
   * - P3
     - A null at 29.5 GHz alone leaves the band edges short for the echo.
     - serious
     - The trims are searched for the least of the largest leak at 28, 29.5 and
       31 GHz.
     - S11 and S22 on the 20 mismatch samples (project rows s11_mismatch and
       s22_mismatch). Open: 6 and 12 of 20 samples above -7 dB (worst -3.1 and -2.2 dB), with 41 to 49 dB of isolation in band against 2 x 16 dB of gain.
   * - P4
     - Class AB brings the second harmonic back to port 3.
     - serious
     - The output pair stays class A on a tail current source, and a 59 GHz
       trap sits on each port 3.
     - ``headroom`` row harmonic_port3 at every corner. Open: 3.1, 3.4 and 3.2 mV (typical, slow, fast).
   * - P5
     - The phase trim did not cover plus or minus 4 sigma.
     - minor
     - Six bits, with steps of about 2.4 fF.
     - ``isolation`` row isolation_mismatch at 20 samples. Met: no sample ends a search at a range end.

State on the drawn core
-----------------------

Since the circulator core was drawn, every bench simulates its extracted
netlist (capacitance only). The same benches and rows cover the findings; the
states below are those of run R5 (``.ci/run`` on a clean clone of commit
0c9cb78, transistors with the extracted core; the later run of b62bd89 printed
the same figures). At slow and fast most whole-amplifier benches print no
figure, because a cancellation trim ends at its range (design notes, "Drawn
core: cancellation").

- R1: open, noise figure 17.6 dB at typical, no figure at slow and fast.
- R2: kick_large 1.6e-7 and compression_rise 2.2 dB at typical, cutoff 0.23;
  no figure at slow and fast, so open there.
- R3: open, -12.8 dBm at typical. At slow 85 C the extracted transistor
  amplifier fails -3 dBm, and the headroom bench prints no figure there because
  the trims end at their range.
- R4: open, least S21 in band 2.3 dB at typical; the wiring capacitance of the
  drawing costs the stage gains (design notes, "Drawn core: wiring capacitance
  on the tuned nodes").
- R5: reopened, 7 of the 20 mismatch samples end a trim at its range; the
  other 13 give 29.5 to 31.7 dB of isolation. s11_mismatch and s22_mismatch
  give a figure in 9 of 20 samples.
- R6: reopened, least mu -0.73 at 37 GHz at typical and -0.92 at 35.5 GHz at
  slow, no figure at fast; not analysed yet.
- P1: power met, 113.8 mW at typical; saturation gives no figure at slow -20 C.
- P3: open, S11 and S22 +0.7 dB at typical with 31.4 dB of isolation in band.
- P4: open, 3.1 mV at typical, no figure at slow and fast.
- P5: reopened with R5.
