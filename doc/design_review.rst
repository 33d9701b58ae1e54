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
     - The ``search`` bench bisects the SE falling edge on a 10 ps grid between the SE rise and the
       operating strobe, to the earliest strobe at which both decisions latch correctly, and
       measures the delay there. It also prints the operating delay and the strobe margin.
     - ``search_delay`` at every corner on the extracted row, the pytest cases of ``bisect``,
       ``earliest_correct_strobe``, ``crossing`` and ``worst_delay``, and ``model_delay``, which finds
       the model's earliest strobe the same way.
   * - 4
     - The drawn row was planned only in the models configuration, which runs no DRC, LVS or
       extraction, so the layout and its planted fault would never be checked.
     - high
     - The drawn row gets its own analog configuration, ``signoff/row.toml``, with one search at
       the operating strobe on that block alone.
     - ``signoff run signoff/row.toml`` in CI (DRC, LVS, extraction and the ``row_search`` rows at
       five corners) and the planted fault ``row_missing_contact``, caught by LVS.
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
     - The opposite-outcome first search is in every bench. ``encoder_reset`` holds the match
       vector unknown until the first search and fails on any unknown or wrong output after reset,
       ``encoder_bench`` runs searches and idle cycles in sequence, and the ``macro`` bench runs the
       encoder in Icarus on the MLSA outputs and checks that valid is low after the writes and
       after an idle cycle, counting wrong address and valid bits in ``function``.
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
     - The rows ``operating_delay`` and ``strobe_margin`` of the models configuration, on the
       extracted row.

The first cut was then read as netlists and simulated at typical, slow and fast with its own MLSA
block bench, and a second review read the revised plan against the first cut's netlists and the
kit's model files. Findings 11 to 20 came from those two readings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The supply-referenced bias gave 4.0, 6.7 and 11.4 uA at slow, typical and fast, and the
       sense node rose too slowly at the hand-over, so every match was lost at slow and sf.
     - high
     - A threshold-referenced bias (VGS across rhigh, long-channel follower) that holds the unit current within 0.83 to 1.09 of typical, a load share of 0.859 at the hand-over, regeneration from the switched feedback supply, and hold-low and sense-node resets that let go as soon as seb_l falls.
     - The ``bias`` bench and the ``mlsa`` block table at all five corners (design notes), then
       ``function``, ``search_delay``, ``operating_delay``, ``strobe_margin`` and
       ``mismatch_errors`` at their corners.
   * - 12
     - A self-biased reference has a zero-current state, and nothing showed that it leaves it.
     - high
     - A start-up node in ``ml_bias`` rides the supply up through a 55 fF MIM capacitor and pulls VBIAS down until the reference drain rises and grounds it, so it draws nothing once the loop runs.
     - The ``startup`` bench: supply ramps of 1 us and 10 ns at all five corners and the settling
       after the all-match kick, as the project's own rows of the models configuration.
   * - 13
     - A missing line drew 24.1 fJ, 7.5 fJ of it in the MLSA's own SE buffer and latch clocks, and
       a matching line drew 48.9 fJ, mostly crowbar after the strobe, so the ratio of 0.694 had
       under 1 % of margin.
     - medium
     - One ``se_driver`` on VDDSE for the 16 lines, counted at its real load and shared by them,
       the reference with its own, the feedback cut by seb_l at the strobe before the late phase
       rst_l starts the hold-low, and fewer clocked devices per line.
     - The per-phase energy breakdown at typical in the design notes, ``ml_energy`` and
       ``energy_ratio``.
   * - 14
     - The output latch's master was dynamic, so every simulation needed rshunt=1e12 and MATCH was
       not held with the clock stopped.
     - medium
     - A static master-slave latch with clocked keepers, six clocked devices as before. rshunt stays, because ``tcam_cell``'s internal nodes carry no DC conductance at -40 C and the whole circuit's slow transient then runs over ten times as long (design notes).
     - The ``latch_hold`` bench (MATCH held 1 us with SE low at fast, a project row) and the
       [spice] options of both configurations.
   * - 15
     - The strobe search took 12 to 16 runs a corner and the only fault reran the whole circuit,
       so the extracted row, the model and the flow would not fit a 30-minute CI.
     - low
     - The strobe search bisects on a 10 ps grid (eight runs a corner), and the layout fault
       targets LVS of the drawn row.
     - The run-time table of the README, from the whole CI run, and the pytest cases of the
       bisection.
   * - 16
     - With VON = I_unit R_on and seven units charging the line, the time to the onset is
       C_ML R_on / 7 whatever the current, and rhigh moves 1.45 and 0.65 times at slow and fast.
     - high
     - The onset resistor is rppd, which moves within 10 % over the corners.
     - The ``mlsa`` block table at five corners (time to onset, onset less miss level).
   * - 17
     - A constant-gm loop gives 0.26 to 0.72 of typical current at slow, and a minimum-length
       threshold-referenced loop needs about 1.36 V at slow.
     - high
     - A threshold-referenced loop (VGS across rhigh) with a long-channel follower.
     - The ``bias`` bench at all five corners and at the crossings, and the ``startup`` rows.
   * - 18
     - A one-state model with a fixed latch delay misses the extracted row by about 14 %.
     - medium
     - The model gets the sense node as a second state and a latch delay fitted against the
       overdrive at the strobe. The extracted row showed that the feedback node needs a state of its
       own too (0.2 ns from the inverter's trip to mid-supply), and that the latch decides on its
       input one setup time before se_l falls, so both are in the model (design notes).
     - ``model_delay`` at typical on the extracted row (1.1 %), and the pytest cases of the model
       (a constant current into a capacitor, a stack that exactly balances the source, the latch
       fit, the strobe search).
   * - 19
     - The energy budget did not add up: every line keeps about 7 fJ of latch clocks and phase
       wires, so sharing the SE buffer alone left the ratio near 0.695.
     - medium
     - The shared driver is counted at its measured load, the feedback switch and source are 0.3 um so that seb_l carries 2.0 fF a row, and the driver's stages are scaled to that load. The charging current stays at 6.7 uA at typical, because the slow corner's margin needs it, and the ratio is still over 0.7 (``signoff/pending``).
     - ``energy_ratio`` and ``ml_energy`` with the per-phase breakdown in the design notes.
   * - 20
     - With 6 of 7 uA in ml_precharge, only 1 uA was left to hand over at the MLSA's input, and
       lifting the sense node took about 1.6 ns.
     - medium
     - The MLSA's load carries 0.859 of the charging current and ``ml_precharge`` the rest.
     - The ``mlsa`` block table at five corners, with the charging current split and the
       sense-node charge.

