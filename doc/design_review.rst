Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below was worked as a concrete failing case by
hand arithmetic, and the plan was changed for each one. The last column names the test or run
that covers the finding. A finding marked *later* is covered by work that is not built yet and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The reference row took the key while its PMOS precharge was still on, so every missing
       line fought its precharge and drew three to six times C_ML VDD\ :sup:`2`. The ratio then
       passed an MLSA that was far over budget.
     - high
     - The reference row gets a search-line reset. Both search lines are low while SE is low, and
       the key is applied at the SE rising edge.
     - The ``ratio`` bench, which prints ``reference_miss_line_fj`` beside ``cml_vdd2_fj`` from the
       same run. Both figures are in the README.
   * - 2
     - A minimum-length NMOS gate on the match line can't switch the feedback on. The base current
       lifts a matching line about 0.25 V, against a threshold of 0.35 V to 0.6 V, so every match
       fails at slow and sf.
     - high
     - The onset is referenced. The MLSA input is a common-gate NMOS whose gate sits at VREF, one
       gate-source drop above VON from a replica in ``ml_bias``. It hands its load current to the
       match line until the line reaches VON, whatever the corner.
     - The ``mlsa`` block bench at all five corners (onset, miss level and time to onset, table
       in the design notes), the ``hold`` bench (``feedback_stability``) and the ``mismatch``
       bench.
   * - 3
     - MATCH changes only at the strobe, so a delay taken at the fixed strobe reads the strobe time
       at every corner and says nothing about the match line.
     - high
     - The ``search`` bench moves the SE falling edge back from the operating strobe, 50 ps at a
       time and then 10 ps, to the earliest strobe at which both decisions latch correctly, and
       measures the delay there. It also prints the operating delay and the strobe margin.
     - ``search_delay`` at every corner, the pytest cases of ``earliest_correct_strobe``,
       ``crossing`` and ``worst_delay``. ``model_delay`` is *later*.
   * - 4
     - The drawn row was planned only in the models configuration, which runs no DRC, LVS or
       extraction, so the layout and its planted fault would never be checked.
     - high
     - The drawn row gets its own analog configuration with the search delay on that block alone.
     - *later*: the pending keys ``row_layout`` and ``row_config``.
   * - 5
     - A bias switched by SE had to slew VBIAS by about 0.6 V in every window, and all 16 lines
       matching at once kicked VBIAS by about 50 mV. A bias on VDDML was counted whole.
     - medium
     - ``ml_bias`` stays on from its own supply VDDB, with kit MIM capacitors on VBIAS and VREF,
       raised from 0.2 pF to 1 pF after the fully masked search measured the kick. The energy
       counts E_VDDB / 16. The load rows of the whole circuit have live sources and MLSAs.
     - The fully masked search (all 16 lines match) in the ``macro`` bench, which prints the kick
       on VBIAS and VREF during that search (``vbias_kick_mv``, ``vref_kick_mv``), and the pytest
       case of ``energy_per_bit`` with unequal row and bias energies.
   * - 6
     - The leakage was planned from VDDC, but the access device on the low side of each 6T cell
       leaks from the bitline, which the write driver holds high from VDDW. The figure read about
       40 % low.
     - medium
     - ``cell_na`` is the current in the cell's own vss pin while the bitlines idle high, where all
       three leakage paths end.
     - ``cell_leakage`` from the ``leakage`` bench, and the pytest case in which only an access
       device leaks and the reading must be non-zero.
   * - 7
     - The MLSA latch has no reset and a write cycle has no strobe, so the encoder registered a
       stale match vector after reset and after each write, with valid high.
     - medium
     - The encoder gets a search input registered beside the match vector, and valid stays low
       after a cycle without a search. Every bench starts with one unmeasured search of the
       opposite outcome.
     - The opposite-outcome first search is in every bench now. The encoder rows are *later*.
   * - 8
     - The sense margin was planned as the difference of the two match-line voltages at the strobe,
       which is near VDD in every correct sample and says nothing about a near miss.
     - medium
     - The sense margin is each sample's feedback onset (where the match trace's slope first
       reaches twice its starting slope) less its one-bit-miss level at the strobe. The timing
       margin from the onset to the strobe is printed beside it.
     - ``sense_margin`` over the mismatch samples, and the pytest cases of ``feedback_onset`` and
       ``sense_margin``.
   * - 9
     - Writing two full rows and a full column one wordline at a time takes 16 cycles, so the whole
       circuit runs for about 1,400 transistors and 70 ns or more.
     - low
     - Short write cycles of 2 ns, and the run time of every bench at every corner is recorded in
       the README.
     - The run-time table in the README, from the whole ``signoff run``.

A second reading of the plan found one more case, listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The delay row takes each corner's own earliest correct strobe, while the untrimmed macro
       uses one strobe for all corners, 0.3 ns after the slow corner's earliest. A slow corner
       that needs 1.8 ns at its earliest strobe would pass the row and ship a 2.1 ns MATCH edge.
     - high
     - The ``search`` bench fails when either decision is wrong at the operating strobe. The
       project's own rows hold ``operating_delay_ns`` to 2.0 ns at every corner and
       ``strobe_margin_ns`` to at least 0.3 ns at slow.
     - The rows ``operating_delay`` and ``strobe_margin`` of the models configuration. On the
       extracted row they are *later*, with the drawn row.
