Design notes
============

These notes keep each design failure met while the first cut of the macro was built, with its
cause and its fix. Figures come from the schematic with estimated wire loads, from the benches
named beside them, run with ``signoff sim`` unless a note says otherwise.

MLSA at the five corners
------------------------

The ``mlsa`` bench runs one full row with its bias and search-line drivers through a one-bit miss,
a match and a far-end one-bit miss. The onset is the match-line voltage at which the match trace's
slope first reaches twice its starting slope, the miss level is the one-bit-miss line at the
strobe, and the time to onset runs from the SE rising edge. The table below is from
``signoff sim signoff/violetmatchline.toml mlsa --corner C`` on the schematic, with the 1 pF bias
capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss level (mV)
     - Onset (mV)
     - Onset less miss (mV)
     - Time to onset (ns)
     - Decisions
   * - typical
     - 42.1
     - 230.3
     - 188.3
     - 1.19
     - right
   * - slow
     - 32.7
     - none
     - none
     - none
     - match lost, ML at 0.16 V at the strobe
   * - fast
     - 69.1
     - 265.8
     - 196.7
     - 0.78
     - right
   * - sf
     - 36.9
     - none
     - none
     - none
     - match lost, ML at 0.20 V at the strobe
   * - fs
     - 50.4
     - 180.7
     - 130.3
     - 1.08
     - right

Against the budgets of the plan, the onset clears the miss level by 0.13 V at fast and fs, though
only just at fs. The miss level at fast is 69 mV, over its 60 mV budget, and the slow and sf
corners have no onset inside the window, so the time-to-onset budget of 0.75 ns is missed there.
Both stay open in ``signoff/pending`` under ``corners``.

Failures and fixes
------------------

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

Open: slow and sf corners
   The bias sets its unit current as (VDD - VSG) / R, so at 1.08 V and -40 C the charging current
   is about half of typical while VON falls with it. At slow and sf a match then reaches only
   0.16 V and 0.20 V by the strobe in the ``mlsa`` bench and never feeds back. In the whole circuit
   every match is lost at slow (63 wrong bits), and at sf the two full rows lose theirs (6 wrong
   bits) while the load rows decide in time. ``function``, ``search_delay``, ``operating_delay``,
   ``strobe_margin`` and ``mismatch_errors`` are open at those corners. The fix is a bias whose
   charging current holds up at low supply and cold. It belongs to the work that closes the
   corners.

Open: thin energy-ratio margin
   The ratio reads 0.6944 against the limit of 0.7 on the schematic at typical (``ratio`` bench in
   the whole ``signoff run``). The extracted row will add wiring capacitance to both schemes, so
   the margin must be rebuilt before that row is signed off.
