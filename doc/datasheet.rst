violetmatchline datasheet
=========================

violetmatchline is a ternary content-addressable memory (TCAM) search macro for the packet
classifier of a router line card, in IHP SG13G2 with ``sg13_lv`` devices at 1.2 V. It holds 16
entries of 16 ternary bits, compares a 16-bit search key with every entry in one 4.0 ns cycle
(250 Msearch/s), and returns the 16-bit match vector and, through a registered priority encoder,
the address of the lowest matching entry with a valid flag.

Each entry has a NOR-type match line (ML) that idles at ground. While the sense enable SE is high a
small current charges every ML, and any cared bit that differs from the key holds its line near
ground through a compare stack. The active-feedback match-line sense amplifier (MLSA) of each line
adds charging current once its line passes a referenced onset voltage, so a matching line crosses
quickly while a missing line only draws the small current. Each output follows its line's decision
while SE is high, and the falling edge of SE closes its latch, which holds the decision statically
until SE rises again.

Every figure in this datasheet is untrimmed. Each names its source: *model* (the Python line model),
*schematic* (block netlists with estimated wire loads) or *extracted* (the Magic extraction of the
drawn row, capacitance only), and the run that made it.

Block diagram
-------------

::

   kp[15:0], kn[15:0] -> sl_driver x32 -> SL, SLB -------------------------------+
   da[15:0], db[15:0], we -> bl_driver x32 -> BLA/BLAB, BLB/BLBB ---------------+
   wlin[15:0] -> wl_driver x16 -> WL --------------------------------------------+
                                                                                 v
   ml_bias (VDDB) -> VBIAS, VREF -> 16 rows of [16 tcam_cell, ml_precharge, mlsa] -> match[15:0]
   se -> se_driver (VDDSE) -> se_l, seb_l, rst_l --------------^                        |
   clk, rst_n, search ---------------------------------------------> prio_encoder <-----+
                                                                       -> addr[3:0], valid

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - ``tcam_cell``
     - two 6T storage cells (A and B) and two compare stacks to the ML
   * - ``sl_driver``, ``bl_driver``, ``wl_driver``
     - search-line, bitline write and wordline drivers, inverter stages
   * - ``ml_precharge``
     - holds the ML at ground while SE is low, and one unit of base current while SE is high
   * - ``ml_bias``
     - one threshold-referenced current reference for the array, always on, with its start-up
       circuit, VBIAS for the row sources and VREF for the MLSA onset, each on a 1 pF MIM capacitor
   * - ``se_driver``
     - one per array: buffers SE into the local phases se_l and seb_l of all 16 rows, and the late
       phase rst_l that ends the feedback after the latch has closed
   * - ``mlsa``
     - referenced common-gate input, six-unit load with a release kick on its load node, feedback
       source with clamp, feedback inverter, regeneration and the static output latch
       ``follow_latch``, which follows the feedback node while SE is high and which the strobe closes
   * - ``prio_encoder``
     - 16-to-4 priority encoder in SystemVerilog, lowest index wins, registered outputs

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``kp[15:0]``, ``kn[15:0]``
     - input
     - search key: ``kp`` high searches for 1, ``kn`` high searches for 0, both low masks the bit
   * - ``da[15:0]``, ``db[15:0]``
     - input
     - write data for storage cells A and B of each column (stored value below)
   * - ``we``
     - input
     - write enable; the bitline pairs idle high while it is low
   * - ``wlin[15:0]``
     - input
     - row select for a write, one row at a time
   * - ``se``
     - input
     - sense enable; its falling edge is the strobe
   * - ``match[15:0]``
     - output
     - match vector, one bit per entry, final once the strobe has closed the latch and held
       statically until the next SE rise
   * - ``clk``, ``rst_n``
     - input
     - encoder clock, asynchronous active-low encoder reset
   * - ``search``
     - input
     - high during a search cycle, registered beside the match vector
   * - ``addr[3:0]``, ``valid``
     - output
     - lowest matching entry and its flag, registered on ``clk``; ``addr`` is 0 while ``valid`` is low
   * - ``VDDML``, ``VDDB``, ``VDDSE``, ``VDDS``, ``VDDW``, ``VDDC``, ``VSS``
     - supply
     - MLSA and precharge, bias, SE driver, search-line drivers, write and wordline drivers, cells,
       ground; all at the same voltage, kept apart so that each can be measured

.. list-table:: Stored value
   :header-rows: 1

   * - Stored
     - QA (written by ``da``)
     - QB (written by ``db``)
   * - 0
     - 1
     - 0
   * - 1
     - 0
     - 1
   * - X (don't care)
     - 0
     - 0

The state QA = QB = 1 never matches and must not be written.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - sf
     - sf
     - 1.08 V
     - -40 C
     - typical
   * - fs
     - fs
     - 1.08 V
     - 85 C
     - typical

The supplies run from 1.08 V to 1.32 V and the temperature from -40 C to 85 C. There is no trim.

Search timing
-------------

A search is one clock cycle. You change the key at the rising clock edge while every ML is held at
ground, raise SE once the search lines have settled, and drop SE at the strobe. While SE is high
each output follows its line: a line that matched in the search before clears at the SE rise, and
a matching line's output rises as soon as its line feeds back. The strobe closes the latches, and
the match vector is valid from then until the next SE rise, also while the clock is stopped. The
encoder registers the match vector and the ``search`` flag at the next rising edge, before the next
SE rise clears any output. The latch has no reset, so the match vector is undefined from power-up
until the first strobe, and ``valid`` stays low after any cycle without a search.

The bias is self-biased and needs time to settle after power-up. Start the first search no sooner
than 3 us after the supplies reach their level, so that VBIAS and VREF have settled. An earlier
search can return false matches. The ``startup`` bench ramps the supplies from 0 V in 1 us and in
10 ns and searches 3 us after the ramps begin. At every corner the unit current of both ramps is
within 5 % of its final value 1.37 us after they begin (its ``start_*_ns`` figures, schematic, CI
run).

.. list-table::
   :header-rows: 1

   * - Time after the clock edge
     - Event
   * - 0
     - key changes (60 ps edges through 500 ohm in the benches), MLs held at ground
   * - 0.15 ns
     - SE rises, the MLs are released and charged
   * - 1.8 ns
     - SE falls (strobe), the latches close, the MLs return to ground
   * - 4.0 ns
     - next search, the encoder registers the vector

The timing diagram below is the ``search`` bench at typical on the extracted row, at the operating
strobe (whole CI run of this revision). The matching line's sense node passes the inverter's trip
point about 1.1 ns after the clock edge, its feedback node falls, the extra current lifts its ML, and
its MATCH rises at about 1.3 ns, before the strobe. The missing line stays at about 41 mV, and its
output, which held a match from the search before, clears at the SE rise.

.. image:: timing.png

Write cycles are 2 ns long: drive ``da``, ``db`` with ``we`` high and raise one ``wlin`` while SE is
low.

Results
-------

The specification's limits, each figure's source and the run that made it. *CI* is the whole CI
run of this revision (``.ci/run``, which runs ``signoff run`` on ``signoff/violetmatchline.toml``,
``signoff/row.toml`` and ``signoff/passives.toml``). A missed limit is marked **unmet**.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - sf
     - fs
     - Source, run
   * - Wrong bits of the whole circuit, encoder included
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, CI
   * - Search delay at the earliest correct strobe
     - 2.0 ns
     - 1.201 ns
     - 1.641 ns
     - 1.031 ns
     - 1.26 ns
     - 1.475 ns
     - extracted, CI
   * - Search delay at the operating strobe
     - 2.0 ns
     - 1.799 ns
     - 1.794 ns
     - 1.8 ns
     - 1.798 ns
     - 1.794 ns
     - extracted, CI
   * - Operating strobe less the earliest correct strobe
     - 0.3 ns at slow
     - 0.64 ns
     - 0.34 ns
     - 0.81 ns
     - 0.62 ns
     - 0.41 ns
     - extracted, CI
   * - SE at 50 % to the closed latch
     - 0.2 ns at slow
     - 0.107 ns
     - 0.16 ns
     - 0.079 ns
     - 0.131 ns
     - 0.13 ns
     - extracted, CI
   * - Match-line energy per bit per search
     - 2.0 fJ
     - 2.114 fJ, **unmet**
     -
     -
     -
     -
     - extracted, CI
   * - Energy against a precharge-high reference
     - 0.7
     - 0.734, **unmet**
     -
     -
     -
     -
     - schematic, CI
   * - False decisions over 100 mismatch samples
     - 0
     -
     - 0 of 100
     - 0 of 100
     -
     -
     - schematic, CI
   * - Smallest sense margin over the samples (static trip less miss level)
     - reported
     -
     - 51.6 mV
     - 88.5 mV
     -
     -
     - schematic, CI
   * - Idle cell leakage
     - 4 nA
     -
     -
     - 2.884 nA
     -
     -
     - schematic, CI
   * - Model search delay against the extracted row
     - 10 %
     - 1.170 ns against 1.201 ns, 2.5 %
     -
     -
     -
     -
     - model and extracted, CI

The extracted row decides at every corner. At slow its earliest correct strobe is 1.46 ns, so the
strobe at 1.8 ns leaves 0.34 ns of margin; the plan's 1.7 ns strobe would have left 0.24 ns,
because from its static trip to the feedback node at mid-supply the hand-over still takes about
0.58 ns at slow. At ff, 1.32 V and 85 C with the resistors and capacitors at typical and at wcs no
mismatch sample decides falsely either (Mismatch, below). The model's search delay at typical is
within 2.5 % of the row's. The design notes hold the attempts made on each unmet figure.

.. image:: delay.png

Energy
------

A missing line draws its charging current for the whole sense window, and a matching line draws the
feedback current as well. The energy per line is therefore almost independent of the number of
mismatching bits: a second stack only takes current that the first already held to ground. The plot
is the line model at typical (``model`` bench, CI run), counting the source, load, feedback and
inverter currents from VDDML between the release of the line and the strobe. It leaves out the
latch clocks, the SE driver and the bias, which the ``energy`` bench includes.

.. image:: energy.png

.. list-table::
   :header-rows: 1

   * - Energy at typical
     - Figure
     - Source, run
   * - Missing line after a match, whole cycle, latch and phase wiring included
     - 21.55 fJ
     - extracted, ``energy`` bench, CI
   * - Matching line after a miss, whole cycle
     - 35.64 fJ
     - extracted, ``energy`` bench, CI
   * - SE driver per line, bias per line
     - 10.29 fJ, 1.11 fJ
     - schematic driver on the extracted rows, ``energy`` bench, CI
   * - One line with k mismatching bits, release to strobe
     - 18.55 fJ at k = 0, 13.27 fJ to 13.28 fJ at k = 1 to 16
     - model, CI
   * - 1000 random 16-entry searches with a quarter of the stored bits don't care
     - 0.840 fJ per bit per search (release to strobe), no wrong line
     - model, ``make model-records`` with seed 1

Mismatch
--------

One ML with its MLSA, the drivers of its two end search lines, SE driver and bias was simulated with
100 fixed-seed mismatch samples at slow and at fast, and at ff, 1.32 V and 85 C with the resistors
and capacitors at typical and at wcs, where the fast corner's bcs resistors no longer hold the bias
current up. The sense margin of a sample is its static trip (the ML voltage at which its MLSA flips
in a DC sweep of its own ML with SE held high, on the same mismatch draw) less its one-bit-miss level
at the strobe. The earlier figure, taken against the dynamic onset, held the hand-over's overshoot of
about 100 mV and overstated the margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - False decisions
     - Smallest sense margin
     - Source, run
   * - slow
     - 0 of 100
     - 51.6 mV
     - schematic, CI
   * - fast
     - 0 of 100
     - 88.5 mV
     - schematic, CI
   * - ff, 1.32 V, 85 C, typical passives
     - 0 of 100
     - 82.3 mV
     - schematic, CI (``signoff/passives.toml``)
   * - ff, 1.32 V, 85 C, wcs passives
     - 0 of 100
     - 79.8 mV
     - schematic, CI (``signoff/passives.toml``)

At fast transistors and 85 C with typical or wcs resistors the unit current falls to 0.75 or 0.57 of
typical, because only a bcs rhigh keeps it up there. The onset is set by the replica's current
density, not by a resistor, and the static trip stays at about 142 mV and 127 mV there (``make
crossings``, schematic), so a one-bit miss decides as a miss at these corners too.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
this clocked circuit is only an estimate from ``.noise``. The ``noise`` bench takes the one state
of a sensing line that stands still, a line held by one missing bit with its source, load and bias
on and its feedback node at VDD, and integrates the noise from 1 kHz to 100 GHz. The figures below
are from the schematic leaf blocks, by ``signoff sim signoff/violetmatchline.toml noise`` at each
corner on the sources of this revision (``make noise``), outside CI:

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss level
     - Noise on the ML
     - Noise on the sense node
   * - typical
     - 40.8 mV
     - 0.63 mV rms
     - 2.19 mV rms
   * - slow
     - 48.2 mV
     - 0.62 mV rms
     - 2.09 mV rms
   * - fast
     - 42.8 mV
     - 0.68 mV rms
     - 2.38 mV rms
   * - sf
     - 54.8 mV
     - 0.63 mV rms
     - 2.13 mV rms
   * - fs
     - 43.2 mV
     - 0.70 mV rms
     - 2.42 mV rms

Against the smallest sense margin of 51.6 mV (slow, static trip less miss level) the ML's noise is
more than 80 standard deviations away.

.. image:: margin.png

Layout and area
---------------

The critical row (16 cells, ``ml_precharge`` and ``mlsa``) is drawn with ``layout/row.py`` under the
kit's ordinary logic rules, passes the kit's KLayout DRC with no error, matches its schematic in
netgen LVS and is extracted with Magic.

.. image:: row_layout.png

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - Drawn row
     - 928.2 um\ :sup:`2` (63.8 um by 14.5 um, the sense end one compact cell under the row's end)
     - ``tcam_row.area_um2`` from ``signoff run signoff/row.toml``, CI
   * - Priority encoder
     - 825.6 um\ :sup:`2` of cells, on a 60.0 um by 56.7 um core in a 95.5 um by 95.8 um die
     - ``encoder_flow`` bench, the kit's stock OpenROAD flow on ``sg13g2_stdcell``, CI
   * - Whole macro, estimate
     - about 0.022 mm\ :sup:`2`
     - an estimate from the CI figures above: 16 drawn rows at their bounding box (14,851 um\ :sup:`2`), the encoder's core
       (3,402 um\ :sup:`2`), and about 3,800 um\ :sup:`2` for the 541 transistors of the drivers,
       the SE driver and the bias at twice the drawn row's 3.2 um\ :sup:`2` per transistor (their
       devices are wider) with the two bias resistors at three times their body area. The bias's
       two 1 pF MIM capacitors sit between Metal5 and TopMetal1 over the array and add no area.
       Nothing of the macro beyond the row and the encoder has been drawn.

Priority encoder
----------------

``prio_encoder`` registers the lowest matching index and ``valid`` on the rising edge of ``clk``.
``valid`` is ``search`` and at least one match at that edge, so a write or idle cycle, after which
the MLSA latches still hold the last decisions, leaves it low. ``rst_n`` clears both outputs at
once.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Source
   * - Testbench failures against the reference model
     - 0
     - 0 of 661 checks
     - Icarus, ``encoder`` bench, CI
   * - Unknown or wrong outputs after reset
     - 0
     - 0 of 56 checks
     - Icarus, ``encoder`` bench, CI
   * - Setup slack, worst of slow and fast, 5 % derate
     - at least 0
     - 0.680 ns (slow), 1.351 ns (fast)
     - routed layout, ``encoder_flow`` bench, CI
   * - Hold slack, worst of slow and fast, 5 % derate
     - at least 0
     - 0.081 ns (slow), 0.062 ns (fast)
     - routed layout, ``encoder_flow`` bench, CI
   * - Detailed-route and antenna violations
     - 0
     - 0
     - routed layout, ``encoder_flow`` bench, CI

The timing assumes a 4.0 ns clock, the match vector valid 2.0 ns after the edge and 10 fF on each
output. In the whole-circuit run the encoder runs in Icarus through ngspice's ``d_cosim`` on the
MLSA outputs, and its address and valid bits count in the wrong bits above.

Changes from the published active-feedback MLSA
-----------------------------------------------

The active-feedback MLSA comes from *Low-Power High-Performance Ternary Content Addressable Memory
Circuits* (N. Mohan, PhD thesis, University of Waterloo, 2006, abstract), where it was built and
measured in an older bulk process with 50 % to 56 % less match-line sensing energy. Three things
changed on the way to SG13G2:

* The body-bias variant, which strengthens the feedback, is dropped, because it needs isolated
  wells and a bias generator, and adds area and ML capacitance.
* The headroom is smaller. At slow, 1.08 V and -40 C, a raw ``sg13_lv`` threshold is about 0.6 V
  against 0.35 V at fast, while the base current lifts a matching line by only about 0.25 V in the
  sense window, so a minimum-length gate on the ML can't switch the feedback at every corner.
* The onset is therefore referenced. VREF is the gate-source drop of a replica in ``ml_bias`` that
  runs at 4.3 times the input device's current density, and the common-gate input passes its load
  current into the ML until the line reaches the difference of the two drops, about 0.14 V, whatever
  the corner. No resistor sets that difference, so it holds where rhigh moves the bias current. The
  bias holds its unit current within 0.83 to 1.09 of typical over the five corners.

The measured saving of the thesis is not reproduced here: against a precharge-high line with an
inverter sense, on the same array and timing, this macro saves 27 % (energy ratio 0.734, schematic,
CI run), because the shared SE driver and the per-line latch clocks are common to both schemes.
