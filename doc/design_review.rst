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
     - The onset is referenced. The MLSA input is a common-gate NMOS whose gate sits at VREF, the
       gate-source drop of a replica in ``ml_bias`` at 4.3 times the input's current density. It
       hands its load current to the match line until the line reaches the difference of the two
       drops, about 0.14 V, whatever the corner.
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
     - No resistor sets the onset now (see 34). It is the replica's gate-source drop at a higher
       current density less the input's, which moves far less than rhigh.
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


The first drawn row was then read as netlists and run from a clean clone: its search bench on the
schematic row as well as on the extracted one, its energy and ratio benches with the first search
changed to miss both lines, the schematic with the drawn row's wire capacitance added in a trial
copy, and the MLSA with its ML forced by a source and swept in DC at all five corners. Findings 21
to 28 came from that reading, and 29 to 33 from a review of the plan revised after it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At slow the schematic row decided 0.5 ns before the strobe while the extracted row lost its
       match. The drawn sense block was a strip whose inner nodes ran its length (sense node
       3.5 fF, feedback node 3.8 fF, 7.35 fF of seb_l a row), and the schematic carried none of
       that wiring.
     - high
     - The sense end is redrawn as one compact cell under the row's end (``layout/row.py``), with each
       phase and the feedback node on one poly column, and every node's extracted wire to ground and
       coupling to the other nodes is carried by the schematic rows (``scripts/gen_levels.py``). The
       sense end's devices and the compare stacks carry their drawn junctions with ``pre_layout=0``
       (``scripts/drawn_junctions.py``), because the kit's own wiring estimate and default junctions
       put about 3 fF more on the ML than the drawing. The node table is still missed on the ML, the
       sense and feedback nodes and two phases (``signoff/pending``).
     - The ``row_nodes`` bench on both views (rows ``row_ml_capacitance``, ``row_sense_node``,
       ``row_sense_wire``, ``row_feedback_node`` and ``row_phase_wire`` of ``signoff/row.toml``),
       and the ``search`` bench on both views at five corners (README).
   * - 22
     - The static trip (a forced ML swept in DC with SE high) lay at 96 mV to 117 mV, but a
       matching line passed 0.19 V to 0.20 V before the feedback node fell. The common-gate input
       hands its load current over across its VGS range, so the line overshot by about 80 mV with
       no margin gained.
     - high
     - The ``mlsa`` bench sweeps the same MLSA's forced ML in DC with SE high and prints the static
       trip, the overshoot and the time from the static trip to the feedback node at mid-supply. A
       release kick (a gate capacitor on the load node) cut the time to the static trip, and a
       narrower regeneration PMOS lightened the sense node. No change moved the overshoot, about
       75 mV at slow (design notes).
     - The ``mlsa`` block table at five corners in the design notes, with nine recorded attempts at
       slow.
   * - 23
     - The reported sense margin was taken against the dynamic onset, which includes the
       overshoot of finding 22, so it overstated the margin by about 80 mV.
     - medium
     - The sense margin is each sample's static trip, from a DC sweep of its own ML on the same
       mismatch draw, less its miss level, and the dynamic onset's margin is printed beside it
       (``onset_margin_mv``). The release kick left the onset unmeasurable at slow and sf.
     - ``mismatch_errors`` and ``sense_margin`` over the samples at slow and fast, and the pytest
       cases of ``static_trip`` and the sense post step.
   * - 24
     - After the strobe 0.44 ns passed before the last MATCH edge at slow on the schematic, through
       se_l and the slave's two series devices, and fs missed 2.0 ns by 13 ps on the drawn row.
     - high
     - The MLSA's latch is ``follow_latch``: it follows the feedback node while SE is high and the
       strobe only closes it, with its clock devices at the rails. A miss is timed at the closed latch
       (seb_l and se_l past mid-supply).
     - ``operating_delay`` at five corners and the project's row ``after_strobe`` at slow (0.2 ns),
       on the extracted row.
   * - 25
     - The energy bench measured a cycle in which every line's latch flips, which a one-match
       stream never gives, and the drawn latch's flip cost 11 fJ.
     - medium
     - *later*: the figure weights one matching line after a miss, one missing line after a match
       and fourteen after a miss, each simulated, with the every-line-flips figure beside it.
     - ``ml_energy`` and ``energy_ratio`` with their breakdown (``signoff/pending``).
   * - 26
     - se_driver drew 14.09 fJ a line on the drawn row, with 13 clocked gates and 7.35 fF of seb_l
       wiring a row.
     - medium
     - Fewer clocked gates a row (11 against 13: the latch has four clocked devices against six) and
       phase wires of 0.31 to 0.97 fF a row on the compact cell against 2.3 to 7.35 fF. The 9 fJ a
       line is *later* (``signoff/pending``).
     - The ``row_phase_wire`` row of ``signoff/row.toml``, and ``ml_energy`` with the se_driver
       share (``signoff/pending``).
   * - 27
     - The search bench failed with ``--schematic``, because it saved inner nodes by their
       extracted names.
     - low
     - The bench reads the drawn row's view from the netlist that it is given and takes the slice
       and the inner node names of that view. The schematic view runs the row's schematic with the
       wire loads of its extraction (``levels/tcam_row_wired.sp``).
     - ``signoff sim signoff/violetmatchline.toml search --schematic`` at five corners (README), and the
       pytest cases of the node table's view reading.
   * - 28
     - The whole CI run took 38.2 minutes and 134 core-minutes, about half of it in the 200
       mismatch samples.
     - low
     - The mismatch sample runs a match and a one-bit miss without an opening search and ends 0.3 ns
       after the last strobe, its static sweep steps 5 mV, and its slice drives only the two end
       search lines. The latch sweep stays in the ``mlsa`` bench alone.
     - The timing line of ``.ci/run`` on a clean clone (README).
   * - 29
     - The se_driver budget was under its own floor, and the energy slice gave the 14 other rows
       only 0.75 fF of phase wire against the drawn row's 7.35 fF of seb_l.
     - high
     - *later* for the budget of 9 fJ a line. The slices now give every absent row the drawn row's
       own phase wiring and gate load (``scripts/gen_levels.py``).
     - ``ml_energy`` with the se_driver share (``signoff/pending``).
   * - 30
     - A following latch in the reference scheme would pulse on every missing reference line, and
       a following latch's miss timed at its MATCH edge is timed before any decision.
     - high
     - The reference keeps the sampling ``ml_latch``. A miss of the MLSA's ``follow_latch`` is
       timed at its closed latch.
     - ``search_delay`` and ``operating_delay`` on the extracted row, and the pytest cases of
       ``latch_close`` and ``settled_output``.
   * - 31
     - The sense-node budget of 2.5 fF left 0.2 fF of wire, and the slow budget of 1.05 ns was
       faster than the schematic row's 1.20 ns.
     - high
     - Sense node at most 2.8 fF with at most 0.5 fF of wire, earliest strobe at most 1.3 ns at
       slow on the drawn row.
     - ``row_sense_node`` and ``row_sense_wire`` of ``signoff/row.toml``, and ``strobe_margin`` at slow
       on the extracted row. The 1.3 ns at slow is missed (design notes), and the operating strobe
       moved to 1.8 ns for the 0.3 ns margin.
   * - 32
     - In static terms the onset line failed: static trip less miss level 70 mV at fast and 52 mV
       at fs, and the shared onset replica had about 20 mV of offset sigma.
     - medium
     - The onset replica is 39 fingers of the input's size in three strings of thirteen (about
       3.3 mV sigma, the same two units), and sets the onset without a resistor (see 34).
     - The ``mlsa`` block table at five corners (static trip less miss level at fast and fs), and
       ``sense_margin`` over the mismatch samples.
   * - 33
     - Cutting a mismatch sample at 0.3 ns past the strobe saves only about 17 %.
     - medium
     - With the following latch the sample drops its opening search (see 28).
     - The timing line of ``.ci/run`` on a clean clone (README).
   * - 34
     - At ff, 1.32 V, 85 C with typical or wcs passives, 1 and 10 of 100 samples latched misses as
       matches, as VON fell with rhigh.
     - high
     - The replica's density ratio, not a resistor, sets the onset.
     - ``mismatch_passives``, ``signoff/passives.toml``
