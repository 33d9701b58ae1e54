Design notes
============

These notes keep each design failure met while the macro was built, with its cause and its fix,
and the block tables that the budgets are checked against. Unless a note says otherwise, a figure
comes from the schematic with estimated wire loads, from the bench named beside it, run with
``signoff sim signoff/violetmatchline.toml BENCH --corner C``.

Bias
----

``ml_bias`` is a threshold-referenced loop: the VGS of a 1.5/0.5 um NMOS across 300 kOhm of rhigh,
sensed by a 4/2 um long-channel follower, with VBIAS on the loop's own 0.5/0.5 um PMOS diode. The
onset replica carries two units through three strings of thirteen input fingers to ground, at 4.3
times the input's current density, and VREF is its gate-source drop. The table is from the ``bias``
bench, with the mirrors of 16 rows on VBIAS, and the replica does not change it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - Against typical
     - Smallest headroom (mV)
     - Load share of the charging current
   * - typical
     - 0.9228
     - 1.000
     - 317.7
     - 0.860
   * - slow
     - 0.8143
     - 0.882
     - 65.4
     - 0.859
   * - fast
     - 1.002
     - 1.086
     - 217.9
     - 0.860
   * - sf
     - 0.9929
     - 1.076
     - 148.6
     - 0.859
   * - fs
     - 0.7653
     - 0.829
     - 249.1
     - 0.859

The ``startup`` bench ramps the supplies from 0 V in 1 us and in 10 ns, each on its own copy of the
bias, and then switches 16 matching rows on at once. No ramp failed to start at any corner or
crossing, and the unit current of every ramp is within 5 % of its final value 1.37 us after the
ramps begin. VBIAS and VREF settle within 2 mV and 5 mV in 1.99 ns to 2.23 ns after the SE rise, and
the kick is 9.5 mV to 18.6 mV on VBIAS and 6.2 mV to 10.4 mV on VREF (CI run of this revision).

MLSA at the five corners
------------------------

The ``mlsa`` bench runs one full row with its bias, SE driver and search-line drivers through a
one-bit miss, a match and a far-end one-bit miss. The onset is the match-line voltage at which the
match trace's slope first reaches twice its starting slope, the miss level is the one-bit-miss line
at the strobe, the time to VON runs from the SE rising edge, and the feedback is on where the
feedback node falls through mid-supply. The charging current is that of the missing line while SE
is high. Runs ``s2_mlsa_C`` (``signoff sim signoff/violetmatchline.toml mlsa --corner C``) on the
sources of this revision, with SE rising at 0.15 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss level (mV)
     - Onset (mV)
     - Onset less miss (mV)
     - Time to VON (ns)
     - VON to feedback on (ns)
     - Charging current (uA)
     - Onset to strobe (ns)
   * - typical
     - 41.5
     - 203.6
     - 162.1
     - 0.519
     - 0.374
     - 6.71
     - 0.609
   * - slow
     - 48.7
     - 193.3
     - 144.6
     - 0.678
     - 0.421
     - 7.26
     - 0.368
   * - fast
     - 43.6
     - 207.3
     - 163.7
     - 0.422
     - 0.359
     - 7.35
     - 0.750
   * - sf
     - 55.6
     - 210.3
     - 154.7
     - 0.557
     - 0.353
     - 7.81
     - 0.576
   * - fs
     - 43.7
     - 186.8
     - 143.1
     - 0.577
     - 0.409
     - 6.18
     - 0.485

Against the sensing budget of the plan:

.. list-table::
   :header-rows: 1

   * - Line
     - Budget
     - Figure
     - Status
   * - Charging current at typical
     - 4.5 uA to 7 uA
     - 6.71 uA
     - met
   * - Share through the MLSA's load
     - at least 6/7 (0.857)
     - 0.859 to 0.860 (``bias`` bench)
     - met
   * - One-bit-miss level
     - at most 60 mV
     - 55.6 mV at sf
     - met
   * - Onset less miss level at fast and fs
     - at least 0.13 V
     - 0.164 V and 0.143 V
     - met
   * - Time to the onset at slow and sf
     - at most 0.75 ns
     - 0.678 ns and 0.557 ns (to VON)
     - met
   * - Onset to feedback on at slow and sf
     - at most 0.2 ns
     - 0.421 ns and 0.353 ns
     - **unmet**
   * - Unit current against typical
     - at least 0.85 at slow and sf, at most 1.5 at fast and fs
     - 0.882, 1.076, 1.086, 0.829
     - met
   * - Sense-node charge to the trip point at slow and sf
     - at most I_load 0.2 ns (0.99 fC at slow)
     - about 1.03 fC at slow and sf, an estimate from device-current probes in the revision before
       SE moved, not a bench figure
     - **unmet** at slow by about 4 %
   * - Onset resistor spread
     - within 15 %
     - rppd, 0.91 to 1.09 by the kit's corner files
     - met

The hand-over is the limit. The feedback inverter's NMOS trips at 0.55 V to 0.7 V at slow, the
sense node carries about 2.3 fF, and the input hands its load current over across about 100 mV of
ML rise in moderate inversion. Four attempts at slow gave these VON-to-feedback times:

.. list-table::
   :header-rows: 1

   * - Attempt
     - VON to feedback on at slow
   * - First-cut inverter with the new bias
     - match lost
   * - Three-stage skewed inverter
     - 0.543 ns
   * - Inverter loaded by a two-unit current source
     - 0.450 ns
   * - Weaker pull-up, wider NMOS
     - 0.537 ns
   * - Kept: 0.15/0.25 um pull-up, 0.30/0.25 um pull-down, regeneration from the feedback supply
     - 0.444 ns (0.421 ns with the 0.3 um feedback switch)

Static trip and hand-over
-------------------------

The ``mlsa`` bench also finds the MLSA's static trip on the same instance as its transient. After the
transient, the control section holds SE high, forces the ML through 1 Ohm and sweeps it in DC from
-0.2 V to 0.3 V in 2.5 mV steps. The static trip is the ML voltage at which the feedback node falls
through mid-supply. A third analysis forces the feedback node from 0 V up with the ML free and gives
the output latch's input threshold, where MATCH falls through mid-supply. The post step prints
these figures beside the earlier ones:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``static_trip_mv``
     - ML voltage at which the forced sweep flips the MLSA
   * - ``static_margin_mv``
     - static trip less the one-bit-miss level at the strobe
   * - ``overshoot_mv``
     - dynamic onset less static trip
   * - ``release_to_trip_ns``
     - seb_l at mid-supply (the release) to the match's ML at the static trip
   * - ``trip_to_feedback_ns``
     - the match's ML at the static trip to the feedback node at mid-supply
   * - ``latch_threshold_mv``, ``miss_feedback_low_mv``, ``latch_input_margin_mv``
     - the latch's input threshold, the lowest feedback node of a missing line while SE is high, and
       their difference
   * - ``static_sweep_s``
     - simulator time of the static sweep, from ngspice's running total of analysis time

The table below is from ``signoff sim signoff/violetmatchline.toml mlsa --corner C --schematic``
(runs ``r3/mlsa_C``), on the schematic row with the wire loads of the compact sense block, the
following latch of twelve devices and the 25-device onset replica of this revision. The charging
current is the missing line's mean supply current from 0.6 ns after the SE rise to 0.3 ns before the
strobe.

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss level (mV)
     - Dynamic onset (mV)
     - Static trip (mV)
     - Overshoot (mV)
     - Static trip less miss (mV)
     - Release to static trip (ns)
     - Static trip to feedback (ns)
     - Charging current (uA)
   * - typical
     - 41.5
     - 230.8
     - 123.4
     - 107.4
     - 81.9
     - 0.453
     - 0.484
     - 6.67
   * - slow
     - 48.7
     - 222.2
     - 118.6
     - 103.6
     - 70.0
     - 0.582
     - 0.562
     - 5.80
   * - fast
     - 43.6
     - 227.6
     - 118.6
     - 109.0
     - 75.0
     - 0.352
     - 0.464
     - 7.32
   * - sf
     - 55.6
     - 243.4
     - 126.2
     - 117.2
     - 70.6
     - 0.454
     - 0.481
     - 7.11
   * - fs
     - 43.7
     - 206.2
     - 101.1
     - 105.1
     - 57.5
     - 0.488
     - 0.541
     - 5.52

The static sweep took 3.2 s to 7.5 s of simulator time in these runs, against about 18 s for the
transient. The latch's input threshold lies at 510 mV to 670 mV, and a missing line's feedback node
never fell under 1065 mV while SE was high, so a missing line can't set the latch at any corner (the
smallest margin is 477 mV, at sf).

Against the targets of this revision:

.. list-table::
   :header-rows: 1

   * - Target
     - Figure
     - Status
   * - Release to static trip at most 0.5 ns at slow and sf
     - 0.582 ns and 0.454 ns
     - **unmet** at slow
   * - Static trip to feedback at mid-supply at most 0.45 ns at slow and sf
     - 0.562 ns and 0.481 ns
     - **unmet**
   * - Static trip less miss level at least 70 mV at fast and fs
     - 75.0 mV and 57.5 mV
     - **unmet** at fs
   * - Charging current 4.5 uA to 7 uA at typical
     - 6.67 uA
     - met
   * - Earliest correct strobe at slow about 1.15 ns or less (``search --schematic``)
     - 1.49 ns (delay 1.578 ns, operating delay 1.500 ns, strobe margin 0.21 ns), and 1.22 ns at sf
       (delay 1.281 ns, operating delay 1.220 ns, strobe margin 0.48 ns)
     - **unmet**
   * - SE at 50 % to se_l and seb_l past mid-supply at slow, at most 0.2 ns
     - 0.175 ns (se_l), 0.093 ns (seb_l), ``search --corner slow --schematic`` at the 1.7 ns strobe,
       before the phase loads were updated
     - met, se_driver unchanged

The static trip sits about 7 mV under VON at every corner with a one-finger replica, and about 3 mV
over it with the 25-device replica, whose stacked devices need a little more gate drive than one
finger. The fs corner is low because the unit current is 0.83 of typical there, and both VON and
the static trip scale with it.

Each hand-over attempt below was run with ``signoff sim ... mlsa --corner slow --schematic`` and
changed one thing from the row before the replica change (static trip 106.9 mV, overshoot 97.4 mV,
0.530 ns to the trip, 0.569 ns to the feedback).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Static trip (mV)
     - Overshoot (mV)
     - Release to trip (ns)
     - Trip to feedback (ns)
     - Kept
   * - First-stage NMOS from 0.30/0.25 um to 0.30/0.40 um, for a lower trip point
     - 105.0
     - 106.1
     - 0.521
     - 0.599
     - no
   * - First-stage PMOS from 0.15/0.25 um to 0.15/0.50 um, for a lower trip point
     - 106.9
     - 100.9
     - 0.540
     - 0.618
     - no
   * - Input twice as wide (0.90/0.25 um on six fingers, replica on two), for weaker inversion
     - 110.9
     - 89.5
     - 0.574
     - 0.581
     - no
   * - Load at 6.24/1.00 um, twice its drain, for a larger release kick
     - 89.0
     - not measured
     - 0.285
     - 0.319
     - no
   * - Onset replica of 25 devices (below)
     - 117.0
     - 104.5
     - 0.573
     - 0.570
     - yes

A lower first-stage trip cost more in gate capacitance on the sense node than it saved in swing,
and the wider input added its source to the ML and its drain to the sense node. The longer load
looked fast only because the mirror at L = 1 um carries more than six units: the charging current
rose from 8.4 uA to 10.2 uA on the figure of that time and the miss level to 65.4 mV, so it is not
a valid comparison and is over the current budget. The charge that holds the hand-over back is
about equal parts sense node (about 2.7 fF over 0.5 V) and ML overshoot (25 fF over about 0.07 V).

Release kick and onset resistor
-------------------------------

This revision keeps three changes to the sense block. A gate capacitor on the load node (``xkick``,
an NMOS of 0.50/0.30 um with its gate on ``ld`` and its other terminals on ground) is charged to
VDD while SE is low, and the release dumps that charge through the sense node and the input into
the ML. It is one new device, so the drawn sense block must add it. The onset resistor is 146 um of
rppd (76 kOhm) in place of 128 um, which lifts the static trip by 12 % to 15 % at every corner and
brings the fs corner over 70 mV above its miss level. The regeneration PMOS is 0.15/0.13 um in place
of 0.30/0.13 um, because its drain loads the sense node. The charging current, the mirror ratio and
the bias current are unchanged, and the ``bias`` bench gives the same unit current and the same
smallest headroom at every corner (65.4 mV at slow, on the loop's follower).

The kick is sized on the fast corner. While the line is sensed, ``ld`` sits about one PMOS
threshold above the sense node, so it swings by 0.27 V at slow and by 0.65 V at fast. At fast the
input, biased near the onset, passes the kick to the ML more slowly than the switch delivers it,
and the charge piles up on the sense node of a missing line. With twice the kept size, a missing
line's feedback node fell to 0.97 V at fast and its sense node stayed near 0.5 V for 0.2 ns, and
with that size at the older resistor a missing line latched as a match at fast. With the kept size
the lowest feedback node of a missing line is 1250 mV at fast, against 1299 mV without the kick,
and unchanged at slow.

The figures below are from ``signoff sim signoff/violetmatchline.toml mlsa --corner slow
--schematic`` (runs ``circuit2/NAME_mlsa_slow``), on the schematic row with the planned wire loads.
Each row changes one thing from the row named in its first column. The bench reports no dynamic
onset, and so no overshoot, once the kick is in: the line leaves ground at a steep slope, and the
slope never reaches twice that starting slope before the strobe. The ML at the moment the feedback
node falls through mid-supply, less the static trip, is given instead, from the same runs' waveforms.
It was 76.7 mV before this pass, against the bench's overshoot of 105.8 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Static trip (mV)
     - ML at feedback less trip (mV)
     - Release to trip (ns)
     - Trip to feedback (ns)
     - Kept
   * - Start of this pass (``base``)
     - 118.6
     - 76.7
     - 0.527
     - 0.547
     - reference
   * - Kick of 1.00/0.30 um on the start (``a1``)
     - 118.6
     - 75.5
     - 0.394
     - 0.521
     - no, a missing line latched at fast
   * - Kick of 0.50/0.30 um on the start (``a1h``)
     - 118.6
     - 77.3
     - 0.448
     - 0.553
     - yes
   * - rppd of 146 um on ``a1h`` (``a3``)
     - 133.1
     - 77.4
     - 0.503
     - 0.549
     - yes
   * - Regeneration PMOS 0.15 um wide on ``a3`` (``b1``)
     - 133.1
     - 75.2
     - 0.500
     - 0.525
     - yes
   * - First-stage NMOS at 0.30/0.13 um on ``b1`` (``b2``)
     - 133.8
     - 81.2
     - 0.504
     - 0.589
     - no
   * - First-stage NMOS at 0.22/0.25 um on ``b1`` (``c1``)
     - 133.7
     - 75.3
     - 0.499
     - 0.525
     - no
   * - First-stage NMOS at 0.30/0.18 um on ``b1`` (``c2``)
     - 133.7
     - 75.9
     - 0.502
     - 0.533
     - no
   * - Load switch 0.30 um wide on ``b1`` (``s1``)
     - 131.2
     - 78.5
     - 0.487
     - 0.550
     - no
   * - Feedback source 0.20 um wide on ``b1`` (``f2``)
     - 133.1
     - 75.8
     - 0.499
     - 0.520
     - no
   * - Latch input PMOS 0.30 um wide on ``b1`` (``f1``)
     - 133.1
     - 74.7
     - 0.500
     - 0.520
     - no
   * - Latch input PMOS 0.70 um wide on ``b1`` (``l2``)
     - 133.1
     - 76.0
     - 0.500
     - 0.532
     - no
   * - Latch input NMOS 0.15/0.25 um on ``b1`` (``l1``)
     - 133.1
     - 76.0
     - 0.500
     - 0.532
     - no

No attempt moved the ML's rise past the static trip by more than a few millivolts, so the kick
buys time only before the trip. The larger resistor costs about 0.05 ns before the trip at slow,
and the kept kick wins back about 0.08 ns. A wider load switch lowers ``ld`` and enlarges the kick
at slow more than at fast, but its drain on the sense node cost more after the trip than the kick
saved before it. None of the three first-stage NMOS changes lowered the time after the trip. The
latch's input devices moved its input threshold at slow by at most 40 mV (510 mV with the longer
NMOS, 530 mV with the 0.30 um PMOS and 570 mV with the 0.70 um PMOS, against 550 mV, in 20 mV
steps), while the wider PMOS added 7 ps after the trip on the feedback node. None of them was run
through the ``search`` bench, and the latch is unchanged. A narrower feedback source
saved 5 ps and was not kept, because it sets the current that lifts a matching ML to its clamp.

The kept design at the five corners (runs ``circuit2/final_mlsa_C``, ``--schematic``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss level (mV)
     - Static trip (mV)
     - Static trip less miss (mV)
     - ML at feedback less trip (mV)
     - Release to static trip (ns)
     - Static trip to feedback (ns)
     - Lowest missing fb (mV)
     - Charging current (uA)
   * - typical
     - 41.5
     - 138.6
     - 97.1
     - 79.2
     - 0.341
     - 0.434
     - 1184
     - 6.69
   * - slow
     - 48.8
     - 133.1
     - 84.3
     - 75.2
     - 0.500
     - 0.525
     - 1068
     - 5.83
   * - fast
     - 43.6
     - 133.6
     - 90.0
     - 83.8
     - 0.262
     - 0.302
     - 1250
     - 7.36
   * - sf
     - 55.7
     - 143.7
     - 87.9
     - 79.8
     - 0.372
     - 0.443
     - 1068
     - 7.14
   * - fs
     - 43.8
     - 116.0
     - 72.1
     - 74.2
     - 0.403
     - 0.469
     - 1065
     - 5.56

The bench's overshoot is 134.0, 112.3 and 131.8 mV at typical, fast and fs, and is not given at
slow and sf for the reason above. The latch's input threshold is 510 mV to 670 mV, unchanged, and
the smallest margin from a missing line's feedback node to it is 478 mV, at sf.

The ``hold`` bench holds a one-bit miss for ten sense phases. No corner gave a false match, and the
highest ML was 50.4, 57.2, 67.5, 62.8 and 51.2 mV at slow, typical, fast, sf and fs (runs
``circuit2/final_hold_C``), against 46.8 mV at fast before the kick. The ``latch_hold`` bench at fast
gave no wrong value at the hold (run ``circuit2/final_latch_hold_fast``).

Against the targets of this pass:

.. list-table::
   :header-rows: 1

   * - Target
     - Figure
     - Status
   * - Earliest correct strobe at slow of about 1.2 ns on the schematic (``search --schematic``)
     - 1.37 ns (delay 1.466 ns, operating delay 1.380 ns, strobe margin 0.33 ns), against 1.42 ns
       at the start of this pass (run ``circuit2/base_search_slow``); 1.10 ns at sf and 1.03 ns at
       typical
     - **unmet** at slow
   * - Release to static trip at most 0.5 ns at slow and sf
     - 0.500 ns and 0.372 ns
     - met
   * - Static trip to feedback at mid-supply at most 0.45 ns at slow and sf
     - 0.525 ns and 0.443 ns
     - **unmet** at slow
   * - Static trip less miss level at least 70 mV at fast and fs
     - 90.0 mV and 72.1 mV
     - met
   * - Charging current 4.5 uA to 7 uA at typical
     - 6.69 uA
     - met
   * - No false match on a held one-bit miss at any corner (``hold``)
     - none
     - met

The time after the static trip is still the limit at slow. The sense node must rise from about
0.2 V to the first stage's trip near 0.6 V on the excess of the load current over what the input
still takes, and the regeneration PMOS conducts only once the feedback node is under about 0.5 V,
which is after mid-supply. None of the sizes tried here moved the time after the trip by more
than 5 %.

Energy at typical
-----------------

The ``energy`` bench splits each line's cycle at the SE edges and 0.3 ns after the strobe. The
breakdown below is from the same bench on the schematic row without wire estimates, in the
revision before the compact sense block and the earlier SE edge, when the extracted row still lost
its match at typical (``signoff sim ... energy --corner typical --schematic``, run
``final_energy_sch``). It gives 1.938 fJ per bit. On the extracted row of this revision the bench
gives 2.619 fJ per bit: a missing line draws 25.66 fJ (22.26 fJ while SE is high), a matching line
42.34 fJ, se_driver 14.09 fJ and the bias 1.12 fJ per line (``signoff sim signoff/violetmatchline.toml
energy --corner typical``).

.. list-table::
   :header-rows: 1

   * - Part of the cycle
     - Missing line (fJ)
     - Matching line (fJ)
   * - Before SE
     - 0.00
     - 0.00
   * - SE high
     - 13.74
     - 20.91
   * - Strobe, 0.3 ns from the SE fall
     - 2.59
     - 5.01
   * - After the strobe
     - 1.21
     - 3.76
   * - Whole cycle
     - 17.54
     - 29.68

``se_driver`` draws 185.5 fJ a cycle, 11.6 fJ a line, and ``ml_bias`` 17.8 fJ, 1.1 fJ a line. The
shared driver is then about 40 % of a line's energy. A missing line's charging current, about
6.7 uA for the 1.4 ns that SE is high, accounts for about 11 fJ of its 13.7 fJ. The remaining
2.7 fJ was not split further. In the ``ratio`` bench (run ``final_ratio``, schematic rows with
wire estimates) the active rows give 1.944 fJ per bit and the reference 2.682 fJ per bit, a ratio
of 0.725. The reference's missing line draws 36.07 fJ against C_ML VDD\ :sup:`2` = 28.8 fJ from its
own restore charge (C_ML = 20 fF).

The ratio was met at 0.6944 in the first cut, which had no shared driver. It was missed after
three attempts, each at typical on the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ratio
   * - Shared SE driver sized for about 90 ps edges against the measured phase load
     - 0.7565
   * - Feedback switch and source cut from 1.0 and 0.8 um to 0.3 um, which took 1 fF of gate off
       seb_l in every row
     - 0.7317
   * - Driver stages scaled to the lighter load (a preview with 1.8 fF of seb_l a row)
     - 0.7221
   * - This revision, with the measured 2.0 fF a row
     - 0.725

Because both schemes carry the same driver cell and output latch, an overhead shared by the two
pulls the ratio toward 1. The charging current is the remaining lever, and the slow corner's
margin (below) leaves no room to lower it.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings of the ranges:
ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, ff at -40 C and 1.32 V, ss at 85 C and 1.08 V, tt
transistors with the resistors and capacitors at wcs and at bcs, ff transistors at 1.32 V and 85 C
with the passives at typical and at wcs, and ss transistors at 1.08 V and -40 C with the passives at
typical and at bcs. It is not part of CI, and it runs no mismatch; the mismatch of the two ff
crossings is held in ``signoff/passives.toml``. The table is from ``python3 scripts/run_crossings.py``
on the sources of this revision (schematic, nominal).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Unit current (uA, against typical)
     - Bias headroom (mV)
     - Failed ramps, settling (ns)
     - MLSA decisions wrong
     - Static trip less miss (mV)
     - Static trip to feedback (ns)
     - Hold false matches
     - Cell leakage (nA)
   * - ss, -40 C, 1.32 V
     - 0.8458 (0.92)
     - 305.4
     - 0, 2.04
     - 0
     - 101.0
     - 0.552
     - 0
     - 0.00472
   * - ff, 85 C, 1.08 V
     - 0.9771 (1.06)
     - 220.9
     - 0, 2.08
     - 0
     - 102.7
     - 0.409
     - 0
     - 2.55
   * - ff, -40 C, 1.32 V
     - 1.1 (1.19)
     - 322.1
     - 0, 1.96
     - 0
     - 105.3
     - 0.374
     - 0
     - 0.0609
   * - ss, 85 C, 1.08 V
     - 0.8334 (0.90)
     - 158.0
     - 0, 2.24
     - 0
     - 94.3
     - 0.562
     - 0
     - 0.03
   * - tt, 25 C, 1.2 V, passives wcs
     - 0.7162 (0.78)
     - 316.6
     - 0, 2.04
     - 0
     - 100.5
     - 0.593
     - 0
     - 0.0354
   * - tt, 25 C, 1.2 V, passives bcs
     - 1.281 (1.39)
     - 272.0
     - 0, 2.09
     - 0
     - 104.0
     - 0.373
     - 0
     - 0.0354
   * - ff, 85 C, 1.32 V, passives typical
     - 0.6955 (0.75)
     - 182.2
     - 0, 1.96
     - 0
     - 112.2
     - 0.542
     - 0
     - 2.88
   * - ff, 85 C, 1.32 V, passives wcs
     - 0.5246 (0.57)
     - 155.8
     - 0, 1.94
     - 0
     - 104.9
     - 0.648
     - 0
     - 2.88
   * - ss, -40 C, 1.08 V, passives typical
     - 1.034 (1.12)
     - 37.9
     - 0, 2.28
     - 0
     - 74.4
     - 0.487
     - 0
     - 0.00135
   * - ss, -40 C, 1.08 V, passives bcs
     - 1.409 (1.53)
     - -2.1
     - 0, 2.32
     - 0
     - 63.6
     - 0.388
     - 0
     - 0.00135

Every MLSA decides at every crossing, with its static trip 63.6 mV (ss, bcs passives) to 112.2 mV
above its miss level, no held miss flips, every ramp starts the bias, and no cell leaks more than
2.9 nA. The bias misses its own rows at five crossings, all set by rhigh's corner against the
transistors' and none by this revision's replica:

* The unit current is 0.78 of typical at tt with wcs passives and 0.75 and 0.57 at ff, 1.32 V and
  85 C with typical and wcs passives, under the 0.85 that ``bias_current_low`` holds at slow and sf.
  There rhigh reads high while the reference device's VGS gets none of the rise that cold gives it at
  the slow corner. The MLSA decides there with its onset held by the replica, over 100 mismatch
  samples at the two ff crossings too.
* At ss, 1.08 V and -40 C with bcs passives the unit current is 1.53 of typical, over the 1.5 of
  ``bias_current_high``, and the long-channel follower ``xnf`` sits 2.1 mV out of saturation. With
  typical passives it keeps 37.9 mV of headroom, under the 50 mV of ``bias_headroom``. A low rhigh
  there raises the current through a loop whose VGS is already at its highest. The MLSA decides
  there, with its one-bit-miss line at 88.9 mV and 63.6 mV of static margin.

These cases stand in ``signoff/pending``.

Failures and fixes
------------------

First cut
~~~~~~~~~

Raw threshold on the match line
   A sweep of the kit showed that a long-channel NMOS (W = 1 um, L = 0.5 um) at a gate of 0.2 V
   carries 76 nA at typical but 0.65 nA at slow and -40 C, so no gate on the ML can set the onset
   at every corner. The MLSA input was made a common-gate NMOS with its gate at VREF, which a
   replica in ``ml_bias`` holds one gate-source drop above VON. The input hands its load current to
   the ML until the ML reaches VON, and the sense node rises after that.

Match-line capacitance over budget
   The first row had 31 fF on its ML, from 0.3 um compare stacks, a 2 um source PMOS drain and a
   large MLSA input, so a match never reached the onset within the window. The compare devices went
   to 0.22 um, the switches of the source and of the MLSA load were moved to the ML side so the
   long devices' drains stay off it, and the line came down to about 24 fF.

Slow sense node
   With a 4 uA load and a small input device in moderate inversion, the sense node rose at
   0.4 V/ns after the onset and the feedback took 0.4 ns. The load went to 6 uA with a wider input
   device, and a small regenerative PMOS from the feedback node back to the sense node was added.

Inverter trip at slow and cold
   A 0.5 um long NMOS in the sense inverter lowered the trip point at slow but loaded the sense
   node and slowed typical, so it was reverted. A 0.25 um device was kept.

Probe name in the search bench
   The first strobe search saved ``v(sl15)``, which is inside the slice, so ngspice wrote no data
   file but still exited with 0. The probe became ``v(xdut.sl15)``, and the bench fails when a data
   file is missing.

Miss-line energy
   A one-bit-miss line drew 35 fJ per search where the evaluation current accounts for 13 fJ. A run
   with each MLSA section on its own supply showed 10 fJ of SE clocking (a 1.2 um feedback switch on
   the first inverter's output), 4 fJ in recharging the drain of the long load PMOS, and 5 fJ in the
   latch. The feedback switch was removed, the latch became clocked inverters with minimum clock
   devices, the bias PMOS went from L = 0.5 um to 0.25 um at half the width, the bias current was
   halved, and the base current went from 2 uA to 1 uA. A one-bit-miss line now draws 24 fJ and the
   figure is 1.635 fJ per bit (``energy`` bench, typical).

Feedback fighting the hold-low
   Without the switch in its source, the feedback PMOS stayed on for 300 ps after the strobe while
   the hold-low pulled the ML down, which cost about 30 fJ on a match line. A PMOS now pulls the
   feedback node high four stages after the strobe, once the latch has closed, and the hold-low
   NMOS was made weak. A clamp NMOS in the feedback path stops a matched line near 0.45 V instead of
   the rail, which cut the match line from 62 fJ to 49 fJ.

Ratioed keeper in the slave latch
   A weak always-on keeper held its node against the slave's stacked clocked inverter at typical,
   so a miss never latched and the contention drew 25 uA. The keeper went back to a clocked
   inverter.

Lower load current
   A 5 uA load saved 1.7 fJ per miss line but moved the typical decision to the operating strobe,
   so the 6 uA load was kept.

Operating point at slow
   The operating point failed at slow (gmin and source stepping both failed), and ngspice went on
   from a transient start that ignored the ``.ic`` lines, so every cell came up in the never-match
   state and the MLSA saw only misses. Nodesets on VBIAS, VREF and VON make it converge, and every
   post step now fails when the simulator log reports failed source stepping, a too-small
   timestep or a singular matrix.

Operating point of the whole circuit at slow
   The whole circuit at slow spent 19 minutes in true gmin stepping and never reached its
   transient. The master node of each output latch is dynamic, and at -40 C its off devices leave
   it with almost no conductance while SE is low. The simulator option ``rshunt=1e12`` places
   1 TOhm from every node to ground (about 1 pA), below the junction leakage at typical. The
   operating point then converges at once. The shunts end on ground, not on a cell's own vss pin,
   so they don't enter the leakage figure.

Bias kick when all lines match
   The fully masked search of the ``macro`` bench moved VREF by 100 mV and VBIAS by 30 mV at
   typical with 0.2 pF on each. Sixteen input devices turning off at once release their channel
   charge into VREF, and the drains of the 32 load and source PMOS swing at every SE edge under
   VBIAS. Both MIM capacitors went to 1 pF, which brought the VREF kick to 22 mV in the same
   bench. The two capacitors take about 1,400 um2 of MIM.

Strobe moved in the unmeasured search
   The first strobe search moved the SE falling edge of both searches, so at an early strobe the
   unmeasured search never latched its opposite outcome and the measured miss had no edge to time.
   Only the measured search's strobe (``tstrobe``) moves now, and the bench fails when the first
   search has not left the opposite outcome in both latches.

Metastable latch in the strobe search
   At fs, a strobe 10 ps short of the earliest correct one left the latch at 0.67 V when its output
   was sampled, and the search stopped with an error. An undecided output now counts as a wrong
   decision, and the search goes on.

Energy window at the end of the run
   The energy window closed at the last simulated time, where rounding can put it past the data.
   The energy and ratio runs end 0.1 ns after the measured cycle.

Onset on a lost match
   At slow, where the match never feeds back, the onset search found a kink right after the SE edge
   and reported a negative sense margin. The sense post step now reports the onset and margin only
   for a match that latched, and leaves them unmeasured otherwise.

Corners, shared SE driver and drawn row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Supply-referenced bias current
   The first cut set its unit current as (VDD - VSG) / R, so a missing line drew 4.0, 6.7 and
   11.4 uA at slow, typical and fast, and every match was lost at slow. ``ml_bias`` is now a
   threshold-referenced loop: the VGS of a 1.5/0.5 um NMOS across 300 kOhm of rhigh, sensed by a
   4/2 um long-channel follower. Both VGS and rhigh rise at cold, and the unit current holds within
   0.83 to 1.09 of typical over the corners (``bias`` bench). An L of 0.5 um tracks rhigh as well
   as 0.13 um does, with less DIBL.

Copying the reference current
   A separate NMOS copy of the reference device, at another VDS, gave 0.55 of typical at slow
   (L = 0.13 um) and 0.67 (L = 0.5 um), from weak-inversion DIBL and a 38 % error between 2 um and
   4 um wide devices. VBIAS is now the loop's own PMOS diode, the same 0.5/0.5 um device as every
   row source, and every copy uses equal widths or fingers.

Start-up of the bias
   A PMOS kick into the reference drain took 1 to 2 us, because VBIAS could only be pulled down
   through the loop resistor. Pulling VBIAS to ground deadlocked at slow, and pulling VBIAS into
   the resistor ended the kick too early. The kept circuit lets a node ride the supply up through a
   55 fF MIM capacitor and pull VBIAS down through a 0.5/0.5 um NMOS until the reference drain
   rises and grounds it, so it draws nothing once the loop runs and rearms while the supply is
   still rising. In the ``startup`` bench at sf, with the row supplies up and VDDB at 0 V, source
   stepping failed, so every supply now ramps from 0 V.

Onset resistor
   rhigh moves 1.45 and 0.65 times at slow and fast, which puts the time to the onset and the
   onset margin out of budget whatever the current. The onset replica now sits on 67 kOhm of
   rppd, which moves within about 10 %.

Late release at the SE rise
   rst_l falls three stages after SE rises (0.27 ns at typical, 0.42 ns at slow), and the hold-low
   and the sense-node reset held every line until then. Both are now series stacks of an rst_l and
   a seb_l device, so they start only after the latch has closed but let go as soon as seb_l falls.
   This cut the slow time to VON from 0.98 ns to 0.72 ns (``mlsa`` bench).

Sense-node reset against regeneration
   At fast and sf the sense-node reset lost to the regenerative PMOS, so the next one-bit miss read
   as a match (miss level 0.28 to 0.48 V in the ``mlsa`` bench). The regenerative PMOS now draws
   from the switched feedback supply, which seb_l cuts at the strobe, so the reset always wins.

Load share
   With unit fingers the MLSA load carried 5.9 bias units because of its lower VDS, a share of
   0.855 of the charging current. Fingers 4 % wider give 0.859, over six sevenths.

Onset on a late release
   While the hold-low let go late, the match trace's starting slope was near zero and the onset
   read about 20 mV. The slope window of the onset measurement now starts once the line has risen
   20 mV.

Static output latch
   The master of the first cut's latch was dynamic. The latch is now a clocked-inverter master and
   slave with clocked keepers, 16 devices of which six are clocked, as before. The master keeper
   and the slave input share one clock device per rail, which is safe because the keeper takes its
   input from the inverted master, so neither rail ever has both data devices on. Three earlier
   versions failed. Ratioed long keepers put about 5 fF of gate on the inverted master and cost
   about 5 fJ of contention per flip. Sharing the clock devices of the master input and the slave
   keeper shorted the master to the slave through the shared node when d and q were both high,
   which corrupted the held state with SE low. A master keeper fed from the slave fought the
   slave's new state at the falling edge, so the latch never changed state.

SE phase order
   The first sizing had seb_l three stages deep, so it rose after se_l had fallen, and in the
   reference the precharge could flip the latch input while the master's PMOS clock was still on.
   seb_l is now one stage from SE and se_l two, and rst_l is the AND of the second stage and a
   four-inverter delay of it.

Operating point without rshunt
   With the static latch every bench finds its operating point at all five corners without
   rshunt, but the whole circuit's transient at slow then ran for over 11 minutes where it took
   62 s with it, for the first 12 ns. Shunting only the six internal nodes of ``tcam_cell`` gave
   92 s, and shunting the storage nodes or the compare-stack nodes alone, or the drivers' inner
   nodes, did not help, so those cell nodes, which carry no DC conductance at -40 C, cause it.
   rshunt=1e12 stays.

Phase load estimates
   The first SE phase loads were estimates (0.8, 1.6 and 0.5 fF a row). The ``phase_load`` bench
   measured 0.82, 2.77 and 0.65 fF, more than half of seb_l in the 1.0 um feedback switch, and the
   driver sized against that load drew 219 fJ a cycle, 13.7 fJ a line. ``ml_energy`` rose to
   2.065 fJ per bit and ``energy_ratio`` to 0.7565 (``energy`` and ``ratio`` benches, typical,
   schematic). The feedback switch and source went to 0.3 um and the driver's output stages were
   scaled to the lighter load (2.00 fF of seb_l a row).

ML via stack beside the search lines
   The first drawn cell took the ML up to Metal4 through a via stack whose Metal2 and Metal3 pads
   sat 0.4 um from the search-line tracks, which coupled about 0.1 fF a cell to each search line
   and put 0.69 fF a cell on the ML. The ML now runs on Metal1 under the cells, 0.545 fF a cell.

ML kicked at the SE edge
   In the first channel-routed sense block the ML dipped 31 mV when SE rose, through 0.71 fF to
   seb_l and 0.53 fF to rst_l, and the match started about 0.5 ns late. The input and the clamp
   now share one ML drain and the precharge switch's ML stub steps one column away from its own
   gate. The dip fell to 11 mV.

Sense node loaded by the channel
   Routed through the channel, the sense node carried 8.8 fF of wiring and the feedback never
   tripped, even at fast. The sense core was redrawn with the node on local Metal1 (0.92 fF). The
   output latch was redrawn the same way, from 3.6 and 6.3 fF on its two nodes to 0.70 and
   0.78 fF.

Per-line SE buffer
   Each MLSA buffered SE through four inverters of its own, about 7.5 fJ per line per search at
   typical. ``se_driver`` now buffers SE once for the array on its own supply VDDSE, and its energy
   is shared by the 16 lines. With only that change, a one-bit-miss line fell from 24.1 fJ to
   15.4 fJ (``energy`` bench, typical, schematic).

Creeping output at the earliest strobe
   With the dynamic master, one bisecting strobe search at typical found its earliest correct
   strobe 1.65 ns after the clock, where MATCH crept up over 2 ns and crossed mid-supply 2.87 ns
   after the search-line edge, against 1.87 ns at the operating strobe. A decision barely formed at
   the strobe was resolved by slow charge movement on the dynamic master, which has no
   regeneration. A rerun whose strobes fell 10 ps apart from those gave 1.833 ns, so the figure
   hung on where the grid met the edge. The static latch has a keeper loop in its master that
   regenerates a small difference.

Strobe search run time
   Walking the strobe back in 50 ps and then 10 ps steps took 12 to 16 runs a corner (243 s at
   fast). The search now halves the interval between SE rise plus 0.1 ns and the operating strobe
   on a 10 ps grid, eight runs a corner. The floor itself is taken as wrong and never simulated.

Pattern in the extracted row
   The strobe search first stored its pattern with ``.ic`` lines on the cells' storage nodes, but
   the extracted row keeps Magic's inner net names (``net_33_92_4_01``), so those nodes don't exist
   there. Writing both rows through the real bitline drivers made each strobe run about 40 s
   instead of 22 s, because the 32 drivers add about 320 transistors. The search and energy
   benches now store both rows through the rows' own ports: both wordlines are high in the
   operating point with the first word on bitlines driven from the bench through the source
   resistance, the first wordline falls, the second row's differing bit is rewritten, and the
   bitlines then idle high. The searches start one write cycle (2 ns) after time zero.

Fixtures listed as cells of the drawn row
   The first ``signoff/row.toml`` listed the bias and the SE, search-line, bitline and wordline
   drivers as cells of its own. They have no layout, so every row of that configuration was judged
   on the schematic although the row itself ran from its extraction. They are the testbench's
   fixtures around the drawn row, so the deck includes their files and the configuration lists only
   the drawn row and its leaves. The rows are then judged on the extraction.

CI timing line
   The first whole CI run of these sources passed every check and then exited with 2, because the
   line of ``.ci/run`` that prints the wall time and core-minutes handed awk a variable named
   ``system``, which is one of awk's own functions. The variable is now named ``kernel``, and the
   next whole run exited with 0.

Drawn row: match-line capacitance
   ``signoff sim signoff/row.toml row_cml --corner typical`` charges each idle line from ground
   with 2 uA while every source, compare stack and the MLSA input is off and the clamp is on, and
   prints C = I dt / dV between 0.05 V and 0.35 V. By this measure the drawn row carried 27.9 fF
   against 23.5 fF for the schematic row with its wire estimates, and 25.1 fF and 23.3 fF without
   the clamp's drain node, before the load moved into the sense core (27.8 fF after, and 25.62 fF
   with the compact sense block of this revision). Each cell adds 0.55 fF of wiring, 0.35 fF of it
   to the substrate, most of it the fringe of the 3.4 um Metal1 line. A Metal2 line over the
   shared drain and a Metal4 line on a via stack both extracted higher in the row, because of the
   column-line crossings and the landing pads. Moving the ML devices next to the sense core and
   bringing their drains up on Metal1 cut the sense end from 3.5 fF to 2.1 fF. The 25 fF of the
   budget is still missed.

Drawn latch missing devices
   The first re-fit found that the static latch had not been drawn, so LVS found the inverted
   master and the master keeper missing. The latch is now one strip, with the clock device that
   the slave input and the master keeper share branched off their node.

Series gate pitch
   A series pair with a 0.50 um source gate failed Act.c and Gat.f, and LVS saw the precharge
   switch at W = 0.215 um. The pitch across a series node now follows the two gate lengths.

Load strip away from the sense core
   The load's six fingers first sat in a strip away from the sense core, which put 10.4 fF of
   wiring on the node between the load and its switch and left the onset pair apart. They now
   continue the core's PMOS row over the input's three fingers, and that node carries 1.2 fF.
   The area fell from 1319.3 to 1236.4 um2. In a probe of the extracted row at typical that node
   moves only from 0.75 V to 0.83 V while sensing, so it was not what lost the match.

Feedback node on a channel track
   The first drawn sense block put the feedback source, the clamp and the precharge devices in
   strips of their own beside the output latch, and joined them to the core by a channel of
   Metal3 tracks. The feedback node ran on a track from the latch input across the block to the
   core and carried 4.05 fF of wiring, the feedback drain 2.21 fF and seb_l 10.8 fF, and the
   extracted row lost its match at typical, slow, sf and fs: at typical the feedback node crossed
   mid-supply 55 ps before the strobe. Probe copies of that extraction decided at typical with half
   the feedback wiring removed, or with 6.3 fF of the ML's wiring to vss removed. The block is now
   drawn on the core's own two rows, left to right the latch, a precharge cluster (feedback source
   and switch, clamp, precharge source and switch, hold-low) and the core, with the feedback drain
   one strap through the gap and the feedback node on one Metal4 line from the latch input over
   the cluster to the core. The feedback node fell to 2.75 fF of wiring and the feedback drain to
   0.36 fF, the ML to 25.5 fF (``row_cml``, typical, against 27.8 fF), and the area from 1236.4
   to 949.7 um2. The extracted row then decides at typical, fast and sf (``signoff run
   signoff/row.toml``) but still loses its match at slow and fs.

DRC of the compact block
   The first compact block failed DRC in four places: the Metal2 and Metal3 landing pads of the
   feedback node's via stacks were under the 0.144 um2 minimum area, the Metal2 pad at the feedback
   source's gate sat 0.205 um from the ML stub beside it, the jumper from the hold-low's seb_l gate
   left a 0.08 um notch under the precharge switch's gate pad, and the Metal4 line of the latch's
   master link ended flush with its via. The pads now reach down, away from the ML track, to their
   minimum area, the stub at the feedback gate carries no pad of its own, the jumper is as wide as
   the pad it meets, and the Metal4 line runs 0.05 um past its via. A Metal1 pad at the latch-buffer
   input was too small for the same reason while the buffer was drawn.

SE rising earlier
   At slow the search lines pass 90 % of their swing 0.26 ns after the clock (``row_search``,
   extracted row). SE now rises at 0.15 ns instead of 0.3 ns, and seb_l, one stage after SE,
   crosses mid-supply 0.29 ns after the clock, so the ML is released after the search lines
   settle, and the sense window grows by 0.15 ns. On the schematic the MLSA's margin from the onset
   to the strobe at slow grew from 0.219 ns to 0.368 ns (``mlsa`` bench). It did not rescue the
   extracted row at slow, where the feedback node still crosses mid-supply 11 ps before the strobe,
   and it costs energy: a missing line draws its charging current for 0.15 ns longer, and the
   ratio moved from 0.725 to 0.752 (``ratio`` bench, typical, schematic). It closed the mismatch
   row: over 100 samples each at slow and fast no decision is false, where one slow sample lost its
   match before, and the smallest sense margin is 87.16 mV at slow and 95.38 mV at fast
   (``signoff sim signoff/violetmatchline.toml mismatch -j 8``, and the whole CI run).

Latch input buffer (dropped)
   A skewed pair of inverters between the feedback node and the latch input (0.6/0.15 um, then
   0.15/0.45 um) was drawn between the latch and the cluster. It took the latch's line off the
   feedback node but added about 1 fF of its own gate there, and the node kept 2.39 fF of wiring
   because the buffer's input still sat across the cluster from the core. The row still lost its
   match at slow and fs, so the buffer was dropped.

Wider MLSA input (dropped)
   The hand-over from the onset to the feedback looked limited by C_ML over the input's gm, so the
   input was widened four times (1.8/0.25 um on six fingers, with the replica scaled to the same
   current density). On the schematic at slow the time to VON rose from 0.666 to 0.763 ns and the
   time from VON to the feedback from 0.421 to 0.503 ns (``mlsa`` bench), because the wider input
   adds its source to the ML and its drain to the sense node. It was dropped.

Latch master link on a channel track
   In the compact block the latch's inverted master node mb reached its own keeper gate through a
   channel track over the latch and carried 1.96 fF of wiring, and at slow the master node had
   only reached 0.67 V when seb_l closed the master input, so the keeper pulled it back and the
   latch read a miss even in probe copies where the feedback node crossed mid-supply 0.13 ns before
   the strobe. The latch is now drawn mirrored, its input and master link facing the cluster, and
   mb runs from its gate on a short Metal4 line to the mb strap. mb fell to 1.37 fF of wiring and
   seb_l to 7.36 fF, and the feedback node stayed at 2.70 fF. The row still loses its match at
   slow and fs.

Sense node beside the VREF bar
   The bar that joins the input's three gates ran in the gap beside the sense jumper and coupled
   0.31 fF to the sense node, and the feedback jumper ran beside it too. The bar now sits on the
   NMOS row's outer side under the ML link, and the feedback jumper next to the PMOS row. The sense
   node fell from 1.40 to 1.16 fF of wiring and the feedback node to 2.63 fF, while the ML rose by
   0.11 fF, 0.29 fF of it now to VREF. The extracted row then decides at fs as well, with an
   operating delay of 2.003 ns there against 2.0 ns (2.013 ns in the ``search`` bench, whose
   slice carries two drawn rows): after the strobe se_l falls over about 0.15 ns at fs and the
   slave node rises through two series PMOS devices. It still loses its
   match at slow (``signoff run signoff/row.toml``).

Open: match lost on the extracted row at slow
   At slow the feedback node falls from about 7.45 ns to 7.85 ns and crosses mid-supply at
   7.75 ns, about when SE's falling edge crosses it, and the latch's master node does not rise
   before seb_l closes it (a copy of the ``row_search`` run at slow with the internal nodes saved).
   Probe copies of the extraction before and after the latch was mirrored: sizing the feedback
   inverter's NMOS from 0.3/0.25 um to 0.45/0.25 or 0.6/0.25 um moved the crossing by about 10 ps
   and longer channels made it later; a weaker or longer pull-up made it later, because its gate
   loads the sense node; widening the latch's master input to 0.3 um (before) or 0.6 um (after) did
   not save the match; halving the sense node's 1.4 fF of wiring moved the crossing to 7.62 ns, and
   40 % less on it with the master nodes halved gave 7.64 ns, and neither decided at slow. With the
   VREF bar moved (above) the sense node carries 1.16 fF and slow is still lost. The hand-over from
   VON to the feedback, 0.42 ns at slow on the schematic against the 0.2 ns of the budget, is what
   the slow corner lacks; the next steps are a sense node with one input contact (two fingers, or
   one) and the latch's slave path.

Match-line energy on the extracted row
   The ``energy`` bench on the extracted row at typical gives 2.619 fJ per bit against 2.0: a
   missing line draws 25.66 fJ (17.54 fJ on the schematic row without wire estimates, before SE
   moved), a matching line 42.34 fJ, se_driver 14.09 fJ and the bias 1.12 fJ per line. The drawn
   row's seb_l carried 9.47 fF of wiring before the latch was mirrored (7.36 fF after), 1.75 fF of it
   to the feedback supply node fs, 1.61 fF to vbias and 1.57 fF to se_l, against 2.75 fF a row
   lumped in the slices. The split of the missing line's extra energy between the nodes was not
   measured; in this bench the missing line's latch flips from its opening match, so the latch's
   node wiring (1.33, 1.37, 0.99 and 1.09 fF on its four nodes) is charged in the measured cycle.
   The figure moved with the layout steps above: 2.723 fJ with the compact block, 2.6 fJ with the
   mirrored latch and 2.619 fJ with the VREF bar moved, all at typical on the extracted row. The
   same bench on the schematic row without wire estimates gives 2.009 fJ at the 0.15 ns SE edge
   (``signoff sim ... energy --corner typical --schematic``).

Open: slow corner timing
   On the schematic the MLSA decides at slow with 0.368 ns from the onset to the strobe since SE
   rises at 0.15 ns, and the mismatch samples at slow make no false decision. The hand-over from VON
   to the feedback still takes 0.42 ns at slow against the 0.2 ns of the budget (table above), and
   on the extracted row the slow corner is lost (see above).

Open: bias at typical with wcs passives
   See the crossings above. The unit current falls to 0.78 of typical there.

Following latch, static trip and onset replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Latch output on its storage node
   The first following latch drove MATCH from its storage node, so q carried the 2 fF of the next
   stage and passed 0.6 V about 0.28 ns after the feedback node crossed mid-supply at slow, and the
   earliest correct strobe of the ``search`` bench on the schematic was 1.55 ns. The latch now keeps
   its storage node light and drives MATCH through an output inverter: a clocked input inverter, a
   forward inverter, a clocked keeper from the forward inverter's output and the output inverter,
   twelve devices of which four are clocked. At slow the input PMOS conducts only once the feedback
   node is under about 0.35 V, so the storage node crosses mid-supply about 0.14 ns after the
   feedback node. With a 0.30 um input PMOS the earliest strobe at slow was 1.44 ns (``search
   --corner slow --schematic``, delay 1.633 ns, operating delay 1.453 ns, strobe margin 0.26 ns), and
   1.49 ns with the 0.45 um input PMOS and the 25-device replica of this revision.

Slow clear of a line that matched before
   With the forward inverter at 0.15/0.30 um and the output NMOS at 0.15 um, a missing line whose
   latch held a match cleared over 0.2 ns with crowbar current in the output stage, and the mean
   supply current over the ``mlsa`` bench's charging window rose from 6.85 uA to 7.95 uA at slow.
   Balancing both inverters did not help, because se_l itself rises about 0.2 ns after SE at slow and
   the clear waits for it. The forward inverter stays skewed toward a match, and the charging
   window now starts 0.6 ns after the SE rise, after the clear.

Static sweep on the tripped branch
   With its ML forced to ground and SE high, the MLSA has two operating points, because the
   regeneration PMOS holds the sense node up once the feedback node is low. At fs the DC sweep's
   first operating point settled on the tripped one, with the feedback node at 23 mV, and a node set
   on the feedback and sense nodes did not move it. A slow ramp instead of the DC sweep (5 mV/ns)
   read 10 mV high at slow, because the sense node settles slowly next to the trip, and took 13 s.
   The DC sweep now starts at -0.2 V, where the input holds the sense node down alone, and the post
   step fails when the sweep starts with the feedback node low.

One-finger onset replica
   The onset replica was one 0.15/0.25 um finger with about 20 mV sigma, shared by the whole array.
   It is now five parallel strings of five such fingers, each its own instance, which keeps the
   finger's W/L and current density at the same two units and gives about 4 mV sigma by the kit's
   A_VT. The stacked strings need a little more gate drive, so the static trip rose by about 10 mV
   at every corner and the time to it at slow by about 0.04 ns. The replica draws the same two units,
   and the ``bias`` bench gives the same unit current and headroom as before at slow (0.8143 uA,
   65.42 mV) and fs (0.7653 uA, 249.1 mV).

Compact sense cell
   The sense end is one cell of ``ml_precharge``, ``mlsa`` and the 12-device ``follow_latch``, about
   11.3 um wide and 8.2 um deep under the row (the first compact drawing, with the 8-device latch,
   was 8.4 um wide and 9.9 um deep). Its node table at typical is in the README's Layout section,
   from ``signoff sim signoff/row.toml row_nodes --corner typical`` on the extracted row. The
   figures below are the extracted wiring of that run, coupling to other nets included.

   The sense node's wiring fell from 1.56 to 1.02 fF. The inverter's NMOS now shares the reset
   stack's vss contact and its PMOS the load's last supply contact, so both gates land on the sense
   bar and the bar no longer runs past the clamp. The bar still spans 3.0 um, from the input's outer
   drain to the NMOS gate, and it carries 0.28 fF to vss, 0.17 fF to vddml, 0.16 fF to the feedback
   node and 0.16 fF to the ML. The ML contacts under it were moved from a Metal1 bar to Metal2,
   which took about 0.07 fF off the sense node's coupling to the ML. The sense node's total is
   3.19 fF against 2.8 fF. With the planned 0.5 fF of wire the schematic row gives 2.90 fF, so at
   these sizes the total leaves only about 0.4 fF for wire.

   The feedback node carries 1.41 fF of wiring against 1.47 fF, 0.60 fF of it to the VDDML well,
   because its column still crosses the feedback switch and precharge rows to reach the latch. Its
   total is 2.82 fF. The schematic row with the planned 0.8 fF of wire gives 2.64 fF, so at these
   sizes the 2.0 fF budget is out of reach on either view.

   seb_l carries 0.96 fF (0.37 fF to vss, 0.21 fF to vddml, 0.09 fF to the feedback node), because
   its column passes seven rows, and the keeper's clocked NMOS needs a 0.72 um step in it where the
   clock nets cross between the latch rows. se_l carries 0.77 fF, 0.38 fF of it to vss: its PMOS
   and NMOS gates sit on either side of that step and are joined on Metal2 around the keeper. On
   Metal1 beside the storage node's riser the same path coupled 0.28 fF into that node (0.10 fF on
   Metal2), though its total was only 0.05 fF higher. rst_l carries 0.31 fF. The latch rows and the
   gap under them are spaced for widths up to 0.45 um, which costs about 0.03 fF each on the feedback
   node, seb_l and se_l, and a drawing with every latch and feedback width at 0.45 um passes DRC.

   C_ML is 24.15 fF (``row_nodes`` and ``row_cml``, typical, extracted), of which 10.22 fF is
   wire and 13.93 fF the devices' own, against 24.40 and 9.79 fF on the first compact drawing. The
   23 fF budget would need 1.15 fF less wire. The cells hold most of the wire:
   the Metal1 line along the cell's lower edge and its 1.45 um strap from the compare drain carry
   most of the 5.96 fF to vss, and the six Metal3 column lines crossing the line and the
   search-line pads beside the strap give 2.14 fF to sl and slb. The couplings to the sense cell's
   own nets add 1.45 fF (0.42 fF to vddml, 0.22 fF to the feedback drain, 0.16 fF each to the
   sense node and the feedback supply). A step of the NWell beside the precharge rows was tried and
   left out, because it only moved about 0.03 fF from vddml to vss. Moving the cells' ML line up
   under the compare strip (a 0.55 um strap instead of 1.45 um, search-line pads 0.2 um lower) raised
   C_ML to 24.80 fF, because the line then crossed both search gates' poly in every cell (ML to sl
   and slb 2.72 fF against 2.14 fF), and it was left out too. The ML stays over its budget.

   The ``row_search`` bench on this drawing at typical (extracted) makes no wrong decision, with a
   1.153 ns operating delay, the matching line rising to 0.60 V and the missing one held at 41 mV.
   The other corners were not run on this drawing.

   The third pass draws the release kick and the narrower regeneration PMOS. The kick is placed past
   the input's outer ML contact, under the edge of cell 0, where the substrate is free of the load
   row's NWell, and both its diffusions drop straight to the vss rail. Its gate reaches the nearest
   load-node contact with about 1.6 um of Metal2, because the cells' ML line on Metal1 lies between
   them. The vref contact moved below the input gates' bar to make room. netgen keeps the kick on both
   netlists, one device of its size with drain and source on vss on each side, and the row without
   it fails LVS with 205 NMOS devices against 206.

   On the extracted row at typical (run ``layout3/N``) the 0.15 um regeneration PMOS takes the sense
   node from 3.19 to 3.07 fF and the feedback node from 2.82 to 2.73 fF, with their wiring unchanged
   at 1.03 and 1.41 fF. The load node's wiring is 1.57 fF, and its coupling to the ML rose from 0.14
   to 0.22 fF where the kick's gate wire crosses the ML line, so C_ML is 24.21 fF. The moved vref
   contact adds 0.014 fF to the sense node. The second pass's next steps (one sense contact over the
   inner input drain, the latch's PMOS row on the load row, the hold and reset stacks in one strip)
   are not drawn yet, and every node but rst_l stays over its budget. The schematic row now gives
   21.52 fF on the ML (run ``layout3/NS``), because its compare stacks carry their drawn junctions.
   The ``row_search`` bench at slow on this drawing (run ``layout3/S``, extracted) makes no wrong
   decision, with a 1.705 ns operating delay, the match at 1.494 ns, the missing line held at
   48.8 mV and 0.166 ns after the strobe.

   The fourth pass contacts the inverter NMOS gate on its left side, at the P-side riser, so the
   sense bar ends 0.21 um sooner and 0.41 um from the feedback drain's riser instead of 0.25 um.
   On the extracted row at typical (run ``layout4/N``, against ``layout4/N0`` of the third pass's
   drawing) the sense node falls from 3.07 to 3.04 fF and its wiring from 1.03 to 1.01 fF, with its
   coupling to the feedback node from 0.16 to 0.13 fF. The feedback node falls from 2.73 to
   2.71 fF. seb_l rises by 0.005 fF, because the gate contact sits nearer its column. The other
   nodes are unchanged.

   The three steps named above were worked through on this floorplan and none is drawn. A single
   sense contact can't serve three input fingers and the reset stack in one strip, because a
   contact has two sides there and the third finger would be a second sense drain. A third finger
   turned vertical under the inner drain, with the vref bar as its gate, would run the bar's end cap
   into the rst_l column. The load switch and pull-up can't take their sense contact over the inner
   input drain, because that would put the load switch's gate 0.6 um off the seb_l column and the
   pull-up's gate on the inverter PMOS drain.

   Placing the latch's PMOS row on the load row needs the feedback switch and precharge rows off the
   seb_l column. Every route for seb_l to such rows crosses the feedback column, the latch's gate
   columns or the inverter PMOS gate in poly, so it would need a poly contact, about 2.5 um of
   Metal1 and a second poly column of about 1.2 um, together with Metal2 for fs and the ML to the
   new rows. A probe drawing with the precharge-to-latch gap 0.5 um wider (run ``layout4/P``,
   extracted, typical) gave 0.057 fF more on the feedback node's wiring and 0.054 fF more on seb_l,
   so the 1.6 um that the move saves is worth about 0.18 fF on each. At that rate the new seb_l
   route would add more than it takes off, so the step was left out, although it would cut the
   feedback node. A hold-low and reset stack in one strip on a shared vss contact needs each clock
   on both sides of that contact, which takes nested poly loops about 1.8 um wide for rst_l, and it
   displaces the inverter NMOS from the same contact. It was left out too. The se_l step depends on
   the latch move and was not tried.

   For the ML, a probe drawing ran the cells' ML line on Metal2, with a via under each cell's strap
   and the kick's gate wire moved to Metal1 (extracted by ``signoff run signoff/row.toml --only
   drc,lvs,pex``, with LVS matched and DRC failing, not cleaned). The line's part to vss fell from
   5.99 to 5.63 fF, but its coupling to the Metal3 column lines rose (sl from 1.13 to 1.25 fF, slb
   from 1.01 to 1.14 fF), and the ML's wiring rose from 10.29 to 11.03 fF, so it was left out. The schematic row with its planned loads
   is unchanged (run ``layout4/NS``).

   The fifth pass draws the latch's input stacks in the circuit's new order, with the clock devices
   at the rails and the data devices at the storage node (see Floating node in the latch's input
   stack below). The seb_l and feedback columns reach the latch in that order from the left, so the
   PMOS row now has its supply contact left of seb_l and the storage node right of the feedback
   gate, followed by the keeper's se_l and sb gates. The NMOS row runs the other way round: the
   keeper's sb and seb_l gates, the storage node, the feedback gate and se_l. seb_l and se_l then
   each pass straight through both rows, so the seb_l step and the se_l path on Metal2 are gone.
   The two storage node contacts are joined by one Metal1 jog that runs on to the forward
   inverter's gate left of seb_l. The sb node runs on Metal2, and the gap between the latch rows is
   0.17 um shorter, because it no longer holds the clock crossing.

   The figures below are from ``row_nodes`` at typical on the extracted row (run ``layout5/N``),
   against the fourth pass's drawing with the circuit of that revision restored for the run (run
   ``layout5/N0``), because that drawing no longer matches the circuit in LVS.

   ===============================  ==============  ==============
   Node                             Fourth pass     Fifth pass
   ===============================  ==============  ==============
   Feedback node, total             2.71 fF         2.57 fF
   Feedback node, wire              1.389 fF        1.373 fF
   seb_l wire                       0.970 fF        0.869 fF
   se_l wire                        0.765 fF        0.420 fF
   Storage node s, wire             0.747 fF        0.740 fF
   Storage node s to sb             0.098 fF        0.182 fF
   sb, wire                         1.159 fF        1.265 fF
   Sense node, total (wire)         3.04 (1.01) fF  3.06 (1.01) fF
   ===============================  ==============  ==============

   With the first gap height the feedback node's wire was 0.003 fF over the fourth pass, because se_l
   now runs beside its column through the gap, and the shorter gap takes it back under. The storage
   node's coupling to sb nearly doubled, and moving the forward inverter's sb contacts 0.06 um
   further from its gate did not change it, so its source was not traced further. sb on Metal3 took
   the storage node to 0.720 fF and its coupling to sb to 0.161 fF, but raised sb to 1.331 fF
   through its via stacks, and it was left out. The sense node's total rose by 0.02 fF with its wire
   unchanged, which was not looked into. C_ML is unchanged at 24.21 fF. No transient bench was run
   on this drawing.

Drawn row against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Search bench on the schematic view
   The ``search`` bench saved the MLSA's inner nodes by their extracted names (``xsa_sns``), so with
   ``--schematic`` ngspice wrote no data file and the bench stopped. It now reads the drawn row's view
   from the netlist that signoff gives it, and takes the slice and the inner node names of that view:
   the extraction is flat (``xsa_sns``), and the schematic view runs the row's schematic inside
   ``tcam_row_wired``, which carries the extracted wire, with hierarchical names
   (``xrow.xsa.sns``). The ``row_nodes`` bench does the same, and fails on an extraction whose LVS
   names are missing, where a ramp on a missing node had read about 0 fF.

Schematic wire taken from the extraction
   The schematic rows first carried the plan's node budgets as wire (0.3 fF a cell on the ML, 0.5 fF
   on the sense node, 0.8 fF on the feedback node, 0.5 fF of each phase). Once the row was drawn
   they carry its extraction instead (``scripts/gen_levels.py``, ``ROW_GROUND`` and
   ``ROW_COUPLING``): each node's wire to ground, and the couplings between the ML, the MLSA's inner
   nodes (sense, feedback, load, feedback supply and drain, and the latch's storage node and its
   complement) and the phases, because those nodes swing against each other while the line senses.
   The load node alone carries 1.57 fF, which the release kick depends on.

   With that wire alone the schematic still read 27.3 fF on the ML, 3.35 fF on the sense node and
   3.19 fF on the feedback node against 24.2, 3.07 and 2.73 fF drawn (``row_nodes``, typical, both
   views), and at slow the ``search`` bench gave a search delay of 1.829 ns against 1.595 ns on the
   extracted row of the same revision, 15 % apart. Two things were counted twice or too large. The
   kit's device models add an estimate of the contact wiring unless ``pre_layout=0`` (a longer gate
   overlap), and the extraction gives that wiring again. And the kit's default junctions give every
   finger a contacted diffusion, where the drawing shares diffusions and leaves the series nodes
   uncontacted. The sense end's devices and the compare stacks now carry their drawn junctions and
   ``pre_layout=0`` (``scripts/drawn_junctions.py`` reads them from the extraction and writes them
   into the leaves), and the schematic reads 24.15, 3.02 and 2.73 fF, within 2 % of the drawn row.

Floating node in the latch's input stack
   On the extracted row at slow the earliest correct strobe was 1.47 ns but the search delay there
   1.961 ns: at that strobe the feedback node was fully low 0.1 ns before seb_l rose, yet MATCH
   crossed mid-supply only 0.6 ns after the strobe. A copy of the run with the latch's nodes saved
   showed why. The node between the latch's data PMOS (at VDD) and its clock PMOS (at the storage
   node) floated while the feedback node was high, and seb_l's fall coupled it to -0.3 V through the
   clock device's overlap, because the drawn node is an uncontacted gap of about 0.1 fF. When the
   feedback node fell, the data PMOS first had to lift that node back, so the storage node reached
   only 0.8 V before seb_l closed the input and the keeper then resolved it slowly. The clock devices
   now sit at the rails and the data devices at the storage node, so the node between each pair is
   held at its rail while the latch is open. On the schematic with the drawn junctions at slow the
   earliest strobe moved from 1.48 to 1.45 ns and the search delay there from 1.917 to 1.585 ns.

Larger release kick (dropped)
   A 0.75/0.30 um kick in place of 0.50/0.30 um moved the schematic's earliest strobe at slow from
   1.45 to 1.41 ns. At fast it lifted the sense node past its trip by itself: in 4 of 16 mismatch
   samples the matching line's feedback node fell before the line reached its static trip, which
   the kick could equally do on a missing line, and a missing line's feedback node fell to 1.037 V
   against 1.163 V. The kick stays at 0.50/0.30 um.

Sense margin against the static trip
   With the release kick the matching line leaves ground steeply, so its slope no longer doubles
   before the strobe at slow and sf and the dynamic onset can't be found there. The ``mlsa`` and
   ``mismatch`` benches now take the sense margin as the sample's static trip, from the DC sweep of
   its own ML on the same mismatch draw, less its one-bit-miss level at the strobe, and print the
   dynamic onset's margin beside it as ``onset_margin_mv`` where an onset is found. The onset also
   held the hand-over's overshoot, so the old figure overstated the margin by about 100 mV.

Mismatch sample run time
   The sense deck ran three searches, the first an unmeasured one of the opposite outcome for the
   sampling latch. The following latch keeps nothing from before a search, so the deck now runs a
   match and then the far-end one-bit miss and ends 0.3 ns after the miss's strobe, which halved the
   transient (9.2 s against about 19 s a sample at slow). The static sweep of the ML added 5.7 s and
   the latch threshold sweep 3.5 s, so the sweeps now step 5 mV and 50 mV, and a sample takes about
   16 s. In the ``mlsa`` bench the match now follows the operating point rather than a miss, and at
   slow its release-to-trip time reads 0.512 ns against 0.582 ns after a miss, so the MLSA keeps
   some state of its own from one search to the next (the load node and the feedback supply).

Line model and encoder
~~~~~~~~~~~~~~~~~~~~~~

The figures here are from ``signoff sim signoff/violetmatchline.toml model --corner typical`` on
the drawn row's extraction, and from a copy of the ``search`` run at typical with the inner nodes of
both rows saved.

Feedback switched by the inverter's static transfer
   The first line model had two states, the ML and the sense node, and switched the feedback and the
   latch input through the inverter's DC transfer of the sense node. It put the earliest correct
   strobe at 0.99 ns against the extracted row's 1.47 ns. The ML and the sense node of the model
   stayed within about 10 mV of the extracted row up to 1.1 ns after the clock, but on the row the
   feedback node fell from 1.17 V at 1.1 ns to 0.04 V at 1.5 ns, where the model's fell in 50 ps:
   the inverter's 0.3/0.25 um NMOS, barely on at the trip point, pulls 3.8 fF. The feedback node is
   now a third state, C_f dVf/dt = I_inv(Vs, Vf), with the inverter's current from a DC sweep of
   the MLSA and C_f from a voltage ramp on the drawn row's node.

Latch input held at a level
   With its input held at fixed levels about the threshold, the latch decided at every level under
   it within 0.18 to 0.24 ns, which says nothing about how long the input must have been there. On
   the extracted row the master node rose only after the feedback node had crossed (0.08 V at
   1.40 ns, 0.58 V at 1.50 ns, 1.0 V at 1.60 ns), because the clocked inverter drives it. The
   model bench now replays the model's own feedback node into the drawn latch, so that the node
   crosses the threshold at several leads before the strobe. At typical the latch decides right
   from a lead of 0.25 ns and wrong at 0.21 ns, and the model takes the midpoint, 0.23 ns, as the
   latch's setup time, with the clock-to-output time fitted against the overdrive left on the input
   one setup time before se_l falls. The model then gives 1.685 ns against the row's 1.704 ns.

Replays on a fully drawn array
   The first replays put eleven drawn rows on one SE driver. Their seb_l wiring (7.35 fF a row
   against the 0.75 fF of the slice's estimate) delayed se_l to 0.26 ns after the strobe, against
   0.18 ns in the search slice, the missing line's clock-to-output time was 0.448 ns against
   0.342 ns, and the run took 9 minutes. The replays now run in the search bench's own slice, two
   drawn rows a run. Note that a fully drawn array would load the SE driver that much more than
   the slice's estimate does.

Replay breakpoints
   Every corner of a PWL source is a breakpoint that ngspice steps onto. With the replayed node
   kept every 2 mV, a replay run took 45 s, and 23 s with 20 mV, for the same setup time and model
   delay.

Energy against mismatching bits
   The model's line energy from the release to the strobe is 19.24 fJ for a matching line and
   12.71 fJ for every count of mismatching bits from 1 to 16, because a second stack only takes
   current that the first already held to ground. Over 1000 random 16-entry searches
   (``make model-records``, seed 1, a quarter of the stored bits don't care, a sixteenth of the key
   bits masked, half of the keys taken from a stored word) no line and no address was decided
   wrongly, 476 lines matched, and the energy was 0.806 fJ per bit per search (0.794 to
   0.845 fJ). These figures count only the source, load, feedback and inverter currents in the
   sense window. The ``energy`` bench's 2.619 fJ per bit also counts the latch clocks, the phase
   wiring, the SE driver and the bias over the whole cycle.

Encoder floorplan
   The stock power grid's TopMetal straps need about 54 um of core in each direction, and a 45 um
   core stopped the flow with PDN-0185. The core is 60.0 um by 56.7 um for 68 cells.

Trip tolerance with the encoder in the macro
   Once an XSPICE device is in a circuit, ngspice lowers trtol to 1 for the whole of it. The
   ``macro`` run at typical took 459 s instead of 278 s with the same figures (kicks 16.87 and
   9.931 mV against 16.89 and 9.93 mV), so the deck sets ``xtrtol=7``.

Parallel runs in CI
   The whole CI run with the model, the encoder and the new faults took 25.5 minutes wall and
   147.5 core-minutes on 8 cores, against 108.0 core-minutes for the run before them. One mismatch
   sample that takes 10.3 s alone took 13.9 s with four copies running at once and 19.2 s with
   eight, so most of the rise was the machine's own slowdown under eight parallel runs (the
   mismatch bench alone went from about 50 to 67 core-minutes with no change to it). ``make
   signoff`` now runs ``signoff run`` with four jobs at most. Two whole CI runs of the same work
   with four jobs then took 122.7 and 133.9 core-minutes (34.6 and 38.2 minutes wall), still over
   the 120 core-minutes aimed at on this machine.

Noise at a bistable operating point
   The first ``noise`` deck let the operating point settle freely, and at slow and fast it settled
   with the feedback on, the ML at 207 mV and 363 mV instead of the 48 mV and 43 mV that a missing
   line holds through the sense window. A node set on the ML, the sense node and the feedback node
   did not move it. The feedback node is now held at VDD, and the miss levels agree with the
   ``mlsa`` table.

Miss timed at the SE rise
   With the following latch, MATCH of the line that matched in the opening search falls 0.37 ns
   after the clock at typical, at the SE rise and before any decision. The ``search`` bench took
   that edge as the miss's delay, so its search delay and operating delay timed the match alone
   (1.131 and 1.138 ns at typical on the schematic view, with the bench of the previous revision).
   A miss is now timed at the later of its last MATCH edge and the latch's close, where seb_l has
   risen and se_l has fallen past mid-supply, and a match at its MATCH edge. The same row then gives
   1.221 ns at the earliest correct strobe, over the 1.2 ns stretch, and 1.72 ns at the operating
   strobe (run ``s1_typ``).
   ``row_search`` times its miss the same way, and both print the path from SE at mid-supply at the
   strobe to that time. The opening search is read 0.1 ns before the measured search's clock edge,
   because at its SE rise a following latch has already started to clear.

Model latch that samples at the strobe
   The model bench took the latch threshold from the master and keeper inverter of ``ml_latch``,
   which the MLSA no longer holds, and replayed its feedback node into the extraction's node names
   only. The threshold is now the input at which the open ``follow_latch`` pulls its output through
   mid-supply, read at its ports, and the replays reach the feedback node through the view that
   runs. A match is kept when the feedback node crosses that threshold at least a setup time before
   seb_l rises, and a miss is timed at the latch's close. At typical on the schematic view the
   threshold is 577.8 mV, a match is kept from a lead of 0.15 ns and lost at 0.13 ns (setup time
   0.140 ns), and MATCH follows the crossing by 0.118 ns at every kept lead. The model then gives
   1.291 ns against the row's 1.221 ns, 5.8 % (run ``m2_typ``). At slow the setup time is
   0.262 ns and the delay 0.202 ns, and the model gives 1.557 ns, as the row does (run
   ``m2_slow``).

Model feedback node late on the schematic row
   The model's feedback node crosses the latch threshold at 1.223 ns after the clock at typical,
   against 1.140 ns on the schematic row, so its earliest correct strobe is 1.27 ns against 1.20 ns.
   Its sense node lags from the release (0.146 V against 0.185 V at 0.6 ns, 0.415 V against 0.53 V
   at 1.0 ns) and its ML by 10 to 20 mV, about the lift that the load node's charge gives the
   schematic row at the release. The model starts both nodes at ground, which the extraction's
   smaller release kick had hidden.

Setup time of the following latch at slow
   On the schematic view at slow the earliest correct strobe is 1.53 ns, a strobe margin of
   0.17 ns against 0.3 ns (run ``s1_slow``). The feedback node reaches mid-supply 1.362 ns after
   the clock, but MATCH reaches it only at 1.592 ns, and a match is kept only when the feedback
   node is at mid-supply about 0.29 ns before seb_l rises (the model bench's replays give a setup
   time of 0.262 ns from the latch threshold), against 0.05 ns for the latch in the slow delay
   budget. The storage node is the output, so it charges the encoder's input (2 fF in
   the bench) through two series PMOS devices. The latch is being resized with an output inverter
   that takes this load off the storage node. The path after the strobe is 0.175 ns there.

Closed latch at its metastable point in the pull-up sweep
   The inverter's pull-up current comes from a DC sweep of an MLSA whose load and feedback are
   switched off, so its output latch is closed. With ``follow_latch`` the sweep started that latch
   at its metastable point, where it drew 6.86 uA at typical, and every line's model energy counted
   it: 25.78 fJ for a missing line against about 13 fJ of charging current (run ``m1_typ``). The
   deck now sets the latch's output low with a node set on its port, the current at the same point
   is 34 pA, and the model gives 18.64 fJ for a matching line and 12.61 fJ for a missing one
   (run ``m2_typ``).

   Once the latch had its output inverter, a node set on the output no longer held the keeper loop,
   and the same sweep drew 11.2 uA at every point, which put 33.97 fJ on a missing line. The deck
   now sets the storage node low and its complement high as well, and the current is 0 where the
   pull-up has no voltage across it (``model`` bench, typical, schematic).

Release kick in the model
   With the release kick in the MLSA, the model's earliest strobe at typical was 1.32 ns against the
   extracted row's 1.04 ns, and its search delay 12.0 % long, because the model has no load node and
   its line started from ground. A block run now releases the drawn row with its ML held at ground
   by a source: the charge that source takes beyond the steady charging current is the kick, 2.01 fC
   at typical, and the model's line starts at that charge over C_ML. The earliest strobe then agreed
   (1.01 ns against 1.04 ns), but the search delay was 13.4 % short (1.044 ns against 1.206 ns).

Latch delay at the setup boundary
   At its earliest strobe the row's feedback node crosses mid-supply 0.111 ns before seb_l rises,
   and MATCH follows 0.312 ns after the crossing, against 0.164 ns at the operating strobe (``search``
   bench, typical, extracted). The model now takes the latch's delay against that lead, from replays
   placed mostly near the setup time, but the replayed latch answers within 0.177 ns even 0.01 ns
   from its boundary, and the model gives 1.068 ns against 1.206 ns, 11.4 % short of the row, over the
   10 % of ``model_delay``. The replays hold the feedback node to the model's own trace. On the row,
   seb_l cuts the load at the strobe, the sense node drains through the input into the line, and
   the feedback node climbs back while se_l still holds the latch's NMOS input open, so the keeper
   resolves the match slowly. The model's operating delay (1.801 ns) and earliest strobe (1.03 ns)
   agree with the row's (1.799 and 1.04 ns). With the kick narrowed to 0.15 um (below) the whole CI
   run gives 1.149 ns against the row's 1.173 ns, 2.0 %, with earliest strobes of 1.11 and 1.14 ns:
   there the row's latch did not land on a barely formed match. The hazard stays, because a strobe
   grid that lands closer to the boundary reads the slow resolution (next entries). A model trace
   that follows the sense node past the strobe with the load and the feedback cut, and replays of
   that trace, would cover it.

Release kick grown by the load node's wire
   A whole CI run of this revision gave one false decision over the 200 mismatch samples: at fast,
   sample 10, whose own static trip is 77 mV, latched its one-bit miss as a match, with the miss
   level at 374 mV and the feedback on. In the same sample the matching line's feedback node fell
   before the line reached the static trip, so the release kick set it off by itself. The kick
   device (0.50/0.30 um) was sized at fast on the schematic before the schematic rows carried the
   drawn row's wire, and the drawn load node adds 1.57 fF of wire, which roughly doubles the charge
   parked there. On the schematic with that wire, sample 10 still latched its miss with a
   0.30/0.30 um kick and decided right with 0.15/0.30 um, with 40.2 mV of sense margin (``mismatch``
   bench, fast, 20 samples). The kick is now 0.15/0.30 um in both views, its gate contact kept where
   the 0.50 um gate put it and its contacts 0.01 um further out for the narrow gate's poly rule. On
   the extracted row at slow the earliest correct strobe moved from 1.43 to 1.48 ns, 0.32 ns before
   the strobe. The ``mlsa`` and ``mismatch`` post step now reports the decisions of a sample whose
   kick sets its feedback off before the static trip and leaves out its hand-over times, where it
   stopped before.

Search delay at the earliest strobe on both views
   With the following latch the search delay at the earliest correct strobe depends on how close
   that strobe lies to the latch's boundary. With the 25-finger replica, on the ``search`` bench at
   slow, the earliest strobe was 1.48 ns on both views, but the search delay read 1.593 ns extracted
   (CI run) against 2.191 ns on the schematic with the extracted wire, because on the schematic the
   10 ps grid met a match that formed at the last moment and the keeper took about 0.6 ns to resolve
   it. With the replica at 4.3 times the input's current density the two views agree within 4.5 % at
   every corner, 1.0 % at slow (1.641 ns against 1.658 ns) and 3.2 % at typical (1.201 ns against
   1.239 ns), from the CI run and ``signoff sim signoff/violetmatchline.toml search --corner C
   --schematic`` on the same sources. The figure stays ill-conditioned near the latch's boundary, so a
   later change can split the views again where the earliest strobes still agree.

MLSA at the five corners, final
   The ``mlsa`` bench on the schematic with the drawn row's wire and junctions, the 0.15 um kick and
   the onset replica at 4.3 times the input's current density (``signoff sim
   signoff/violetmatchline.toml mlsa --corner C`` on the sources of this revision). The overshoot is
   the dynamic onset less the static trip; no dynamic onset is found at slow and sf, where the kick
   lifts the line steeply from ground.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Miss level (mV)
        - Static trip (mV)
        - Static trip less miss (mV)
        - Overshoot (mV)
        - Release to static trip (ns)
        - Static trip to feedback (ns)
        - Charging current (uA)
      * - typical
        - 41.4
        - 142.4
        - 101.0
        - 124.3
        - 0.417
        - 0.493
        - 6.65
      * - slow
        - 48.8
        - 127.5
        - 78.8
        - not found
        - 0.491
        - 0.583
        - 5.79
      * - fast
        - 43.5
        - 162.0
        - 118.5
        - 127.0
        - 0.375
        - 0.417
        - 7.28
      * - sf
        - 55.6
        - 137.3
        - 81.7
        - not found
        - 0.406
        - 0.474
        - 7.10
      * - fs
        - 43.7
        - 142.3
        - 98.6
        - 148.4
        - 0.576
        - 0.529
        - 5.49

Onset at fast transistors off the fast corner's passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

False matches at fast transistors with typical and wcs passives
   At ff, 1.32 V and 85 C the ``mismatch`` bench latched a one-bit miss as a match in 1 of 100
   samples with the resistors and capacitors at typical and in 10 of 100 at wcs (``signoff sim
   signoff/passives.toml mismatch`` on the revision before, schematic). No sample gave a false miss,
   and the fast corner, whose bcs resistors the design was sized on, gave none. The unit current was
   VGS(xnv) over rhigh and VON two units over rppd. At fast transistors and 85 C only a bcs rhigh
   kept them up, so the unit current fell from 1.00 uA to 0.70 and 0.52 uA at typical and wcs
   passives (``bias`` bench), and VON from a sample mean of 129 mV at the fast corner (10 samples) to
   103 and 85 mV. VREF fell with them, and the input then passed the release kick's charge and the six-unit
   load from the sense node into the line slowly. In a failing sample the sense node stood near 0.5 V
   for about 0.3 ns while the line was at 20 to 40 mV, the feedback inverter turned over, and one
   compare stack could not pull the line back.

   The attempts below changed the revision before and ran 24 samples at fast transistors with wcs
   passives (schematic). Each left the device count, and so every sample's draw, as it was. Sample
   10 is a draw with a low VON, a low static trip and a strong load.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - False decisions of 24
        - Mean VON (mV)
      * - None (the revision before)
        - 7
        - 83
      * - Onset resistor 1.3 times longer
        - 1 (sample 10)
        - 107
      * - Onset resistor 1.6 times longer, which would slow the slow corner's onset as much
        - 1 (sample 10)
        - 132
      * - Unit current 1.33 times higher, VON kept
        - 1 (sample 10)
        - 90
      * - Unit current 1.33 times higher and VON 1.3 times
        - 1 (sample 10)
        - 117
      * - Release kick removed
        - 1 (sample 10)
        - 83

   The replica now runs its two units through three strings of thirteen input fingers to ground, at
   4.3 times the input's current density, and VREF is its gate-source drop. The input passes its load
   until the line reaches the difference of the two drops, so no resistor sets the onset, and it
   falls only about a tenth where the unit current falls to 0.57 of typical. The static trip (``mlsa`` bench and ``make
   crossings``, nominal) is 142.4 mV at typical, 127.5 mV at slow and 162.0 mV at fast, and 142 mV and
   127 mV at fast transistors with typical and wcs passives, against 107 mV and 92 mV before. Over 100
   samples each (``signoff sim`` on this revision) no decision is false at fast transistors with
   typical or wcs passives, and the smallest sense margins are 82.3 mV and 79.8 mV. At slow and fast
   the smallest are 51.6 mV and 88.5 mV, where the revision before gave 34 mV and 40.2 mV. The static
   trip's sigma over the samples at typical passives fell from 13.3 mV to 11.2 mV. The replica
   has more devices than before, so every later device's mismatch draw is renumbered, and the sample
   figures compare populations, not draws.

   At slow the static trip fell from 132.5 mV to 127.5 mV and the release to the static trip from
   0.514 ns to 0.491 ns, and the extracted row's earliest correct strobe moved from 1.48 ns to 1.46 ns
   (``signoff sim signoff/violetmatchline.toml search --corner slow``). At fs the static trip rose
   from 116.9 mV to 142.3 mV and the release to the static trip from 0.466 ns to 0.576 ns.

   The line model's block runs held the ML at VON for the inverter's sweep and the sense node's
   capacitance. They now hold it at the input's own onset, the ML at which the input passes exactly
   its load with the sense node at mid-supply, from the model's input sweep (151.2 mV at typical).

Mismatch samples at four corners
   The passives configuration doubled a CI run's mismatch samples to 400, and a sample took about
   12 s alone, so the samples alone would have cost over 100 core-minutes. The one-line slice now
   drives only the search lines of bits 0 and 15 with ``sl_driver`` and holds the other 28 at their
   key through 1 kOhm, about a driver's output resistance at typical (0.9 kOhm low, 1.2 kOhm high),
   which cut a fast sample from 12.0 s to 8.7 s. Its transient may step up to 50 ps where it is idle
   (7.7 s, with its figures within 2 %), and the ``mismatch`` bench has its own deck without the
   latch's input sweep, which stays in the ``mlsa`` bench.
