Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second review of the plan added the cases S1 to S3.
Each finding is listed with the bench, row or test that now covers it and its
state after the first whole-amplifier cut. A state of "open" means the covering
row runs in CI and is listed in ``signoff/pending`` until it is met.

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
       antenna reflection printed beside them. Open.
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
       circulator, (F_rev - 1) G |S31|^2 / G23.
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
