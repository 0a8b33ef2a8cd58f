Crossings
=========

The sign-off corners put slow transistors, worst-case passives, 85 C and the
low supply together, and fast transistors, best-case passives, -20 C and the
high supply together. The specification's ranges allow other combinations.
Each block's shortest bench was run once at four of them with
``make -j4 crossings`` (``benches/crossings.toml``) on 2026-12-21, on the
schematics of the revision before the circulator core was drawn, with the
coils tuned for the schematic's wire loads. They were not rerun on the
extracted core and its retuned coils. As in every bench, the reference and
cancellation trims were searched at 27 C and 1.5 V on the crossing's models
and then held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, resistors and capacitors
     - Temperature, supply
   * - slow_cold
     - ss, wcs, wcs
     - -20 C, 1.425 V
   * - fast_hot_low
     - ff, bcs, bcs
     - 85 C, 1.425 V
   * - slow_bcs_passives
     - ss and hbt wcs, bcs, bcs
     - 85 C, 1.425 V
   * - fast_wcs_passives
     - ff and hbt bcs, wcs, wcs
     - -20 C, 1.575 V

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_bcs_passives
     - fast_wcs_passives
   * - startup, settling after 95 % supply
     - at most 5 us
     - 1.50 us
     - 1.53 us
     - 1.57 us
     - 1.43 us
   * - isolation, least in band
     - at least 18 dB
     - 43.6 dB
     - 55.4 dB
     - 51.8 dB
     - 44.6 dB
   * - isolation, 29.5 GHz
     - at least 25 dB
     - 48.1 dB
     - 65.5 dB
     - 55.2 dB
     - 53.4 dB
   * - lone circulator antenna port S22, worst in band
     - (no row)
     - -17.1 dB
     - -16.8 dB
     - -22.7 dB
     - -14.0 dB
   * - stability, least mu 1 to 60 GHz
     - at least 1
     - 1.022 (1 GHz)
     - 1.019 (60 GHz)
     - 1.022 (1 GHz)
     - 1.016 (60 GHz)
   * - function, tone gain
     - at least 15 dB
     - 15.4 dB
     - 15.5 dB
     - 11.0 dB
     - 19.9 dB

Every figure was printed, so the reference and the trims found their codes at
every crossing. The function bench misses its row at slow_bcs_passives by
4 dB. It goes with the slow transistors' gain loss that the slow corner also shows
(design notes, "Gain window, three attempts"). The crossing was not analysed
further, and it is listed in ``signoff/pending``. At fast_wcs_passives the gain is 19.9 dB, above the plan's
18 dB window (the function row itself has no upper limit), which makes the
echo through the ring larger; S11 and S22 were not run at the crossings.
