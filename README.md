# violetmatchline

violetmatchline is a 16-entry by 16-bit ternary CAM search macro for the packet classifier of a
router line card, in IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -40 C to 85 C). Each entry has a
NOR-type match line that idles at ground and is charged by a small current while the sense enable
SE is high. Its active-feedback match-line sense amplifier (MLSA) adds charging current once the
line passes a referenced onset voltage, so a matching line crosses quickly while a missing line
only draws the small current. The 16 MLSA outputs form the match vector, latched at the falling
edge of SE.

```
 kp/kn[15:0] -> sl_driver x32 -> SL, SLB -----------------------+
 da/db[15:0], WE -> bl_driver x32 -> BLA/BLAB, BLB/BLBB --------+
 wlin[15:0] -> wl_driver x16 -> WL -----------------------------+
                                                                v
 ml_bias (VDDB) -> VBIAS, VREF -> 16 rows of [16 tcam_cell, ml_precharge, mlsa] -> match[15:0]
 SE ------------------------------------------------------------^
```

## Results

Every figure below is from the schematic with estimated wire loads, simulated in ngspice with the
kit's sg13_lv models, in one whole `signoff run signoff/violetmatchline.toml` on the sources of
this revision, which `make check` repeats. No layout has been drawn yet, so no figure is from an extracted netlist. A limit
that is not met is marked **unmet** and stands in `signoff/pending` with its reason.

| Row | Limit | Corner | Figure | Status |
|---|---|---|---|---|
| Wrong bits of the whole circuit at typical alone (`function_typical`) | 0 | typical | 0 | met |
| Wrong bits of the whole circuit (`function`) | 0 | all five | 0 at typical, fast and fs, 6 at sf, 63 at slow | **unmet** at slow and sf |
| Search delay at the earliest correct strobe (`search_delay`) | 2.0 ns | all five | 1.737 ns typical, 1.151 ns fast, 1.557 ns fs, none at slow and sf | **unmet** at slow and sf |
| Search delay, stretch | 1.2 ns | all five | 1.151 ns at fast only | stretch, unmet |
| Search delay at the operating strobe (`operating_delay`, the project's own row) | 2.0 ns | all five | 1.77 ns typical, 1.75 ns fast, 1.80 ns fs, none at slow and sf | **unmet** at slow and sf |
| Operating strobe less the earliest correct strobe (`strobe_margin`, the project's own row) | at least 0.3 ns | slow | none at slow (0.20 ns typical, 0.60 ns fast, 0.26 ns fs, printed only) | **unmet** |
| Match-line energy per bit per search (`ml_energy`) | 2.0 fJ | typical | 1.635 fJ | met |
| Match-line energy, stretch | 1.0 fJ | typical | 1.635 fJ | stretch, unmet |
| Energy against the reference scheme (`energy_ratio`) | 0.7 | typical | 0.6944 | met, with a thin margin |
| False decisions over 100 mismatch samples each (`mismatch_errors`) | 0 | slow, fast | 0 of 100 at fast, 98 of 100 at slow | **unmet** at slow |
| Smallest sense margin over the samples (`sense_margin`, reported) | reported | slow, fast | 102.4 mV at fast, none at slow | stretch, unmeasured at slow |
| One-bit miss held for ten sense phases (`feedback_stability`) | 0 | all five | 0 | met |
| Idle cell leakage in its vss pin (`cell_leakage`) | 4 nA | fast | 2.884 nA | met |
| Model delay against the extracted row (`model_delay`) | 10 % | typical | not built | **unmet** |
| Priority encoder bench, reset test and flow (five rows) | 0 and 0 ns | typical | not built | **unmet** |

The energy figure weights one match line (48.6 fJ per search) and fifteen one-bit-miss lines
(24.1 fJ each) and adds a sixteenth of the bias supply (9.1 fJ per cycle). In the fully masked
search of the whole circuit, where all 16 lines feed back at once, VBIAS moves by 8.1 mV and VREF
by 21.1 mV at typical (`vbias_kick_mv`, `vref_kick_mv` of the `macro` bench).

The reference scheme of the ratio is a precharge-high match line with an inverter sense and the
same output latch, on the same two rows and timing, with its customary search-line reset (both
lines low while SE is low, the key applied at the SE rising edge). In the same run each of its
missing lines draws 39.4 fJ per search, against C_ML VDD<sup>2</sup> = 31.1 fJ from its own
restore charge (C_ML = 21.6 fF).

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (with ngspice, the
`signoff` command and the IHP SG13G2 PDK under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, writes the pattern with don't-care bits into the whole circuit at typical and searches it, then prints each match vector beside the expected one, the search delay and the energy per bit |
| `make check` | installs the Python packages, runs the pytest suite, then `signoff run signoff/violetmatchline.toml`, whole |

`make typical` also prints every row that its three benches feed, as `signoff sim` judges them at
typical. It shows the row `strobe_margin` there too, though that row holds at slow alone. A missed
row doesn't stop the job, because the verdict belongs to `make check`.

`signoff` is a tool this project needs. It is installed on the machine, not in the repository.
Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which `.ci/run` prints after the run.

`make tables` sweeps the gm/ID, threshold, on-resistance, delay and drain-capacitance tables from
the kit at the five corners into `build/tables` (about 1.5 minutes on 4 cores). The sizes in
`circuits/` were chosen from these tables. `make levels` and `make stimulus` rewrite the generated
row and slice netlists in `levels/` and the bench stimulus in `benches/stimulus/`, which are
committed with their generators in `scripts/`.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `tcam_cell` | wl bla blab blb blbb sl slb ml vdd vss | two 6T cells and two compare stacks, data device at the ML |
| `sl_driver` | in out vdd vss | two inverter stages per search line |
| `bl_driver` | d we bl blb vdd vss | drives a bitline pair while WE is high, holds both high otherwise |
| `wl_driver` | in wl vdd vss | two inverter stages per row |
| `ml_precharge` | ml se vbias vdd vss | holds the ML at ground while SE is low, 1 uA base current while SE is high |
| `ml_bias` | vbias vref vdd vss | always-on 1 uA unit current, onset replica, 1 pF kit MIM capacitors on both outputs |
| `mlsa` | ml se vref vbias match vdd vss | common-gate referenced input with a 6 uA load, feedback PMOS with a clamp, output latch |
| `ref_sense` | ml se match vdd vss | PMOS precharge, keeper, inverter sense and the MLSA's latch, for the ratio only |

The stored value is encoded as QA = 1, QB = 0 for 0, QA = 0, QB = 1 for 1, and QA = QB = 0 for a
don't care. A masked key bit drives both search lines low. The supplies are separate nets: VDDML
for `ml_precharge` and `mlsa`, VDDB for `ml_bias`, VDDS for the search-line drivers, VDDW for the
write and wordline drivers and VDDC for the cells.

A search is one 4.0 ns cycle. The key changes at the clock edge while every ML is held at ground,
SE rises 0.3 ns later and falls at 1.7 ns, and the latch takes the decision at that falling edge.
`benches/timing.inc` holds these times, and every bench reads it.

## Departures from the plan

- `mlsa` has a `vbias` port. Its load current is a mirror of the bias unit current, the same one
  that the onset replica in `ml_bias` carries, so the onset tracks the corner only if both come
  from VBIAS.
- The search, energy, ratio, sense and hold slices hold every bitline at VDDC through 10 ohm and
  every wordline low through an idle `wl_driver`, because nothing is written in them. They set the
  stored pattern with `.ic` lines. The macro bench has the real write drivers and writes the
  pattern.
- In the whole circuit, rows 2 to 15 hold their column-0 cell and lump the other 15 cells of the ML
  and WL as estimated capacitance, with their own `ml_precharge` and `mlsa`. Their expected match
  bit follows from column 0 alone.
- Most of the charging current, 6 of 7 uA at typical, flows from the MLSA's load through its input
  device into the ML, and `ml_precharge` adds a base current of 1 uA. That current hand-over is what
  makes the sense node rise at the onset. The plan had the whole 6 uA in `ml_precharge`.
- Both bias outputs carry 1 pF, not 0.2 pF, because 0.2 pF let VREF move by 100 mV when all 16
  lines matched at once.
- Every simulation runs with `rshunt=1e12`, 1 TOhm from every node to ground, because the dynamic
  master node of each output latch otherwise stops the operating point at slow. The shunts draw
  about 1 pA and end on ground, not on a cell's vss pin.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `macro` | whole circuit: writes 46 cells, then one unmeasured and five measured searches, one fully masked | `wrong_bits` |
| `search` | two full rows with drivers and bias, the measured search's strobe moved back from 1.7 ns in 50 ps and then 10 ps steps | `delay_ns`, `operating_delay_ns`, `strobe_margin_ns` |
| `energy` | the same two rows, one match and one one-bit miss at the operating timing | `fj_per_bit` |
| `ratio` | the same rows beside two reference rows | `energy_ratio`, `reference_miss_line_fj`, `cml_vdd2_fj` |
| `mlsa`, `mismatch` | one full row with its bias and drivers, match then far-end one-bit miss | `false_decisions`, `onset_mv`, `miss_level_mv`, `sense_margin_mv` |
| `hold` | the same row, a one-bit miss held in evaluation for ten sense phases | `false_matches` |
| `leakage` | one idle cell in each stored state with its drivers, current in its vss pin | `cell_na` |

Every bench starts with one unmeasured search of the opposite outcome, because the latch has no
reset. The inputs come from PWL sources with 60 ps edges through 500 ohm, and each MATCH output
carries 2 fF for the next stage. The measurement code in `violetmatchline/` has pytest tests on
synthetic waveforms with known answers in `tests/`. The planted fault
`tests/faults/swapped_search_lines.patch` swaps the search lines of one compare stack, and
`signoff run` checks that it fails `function_typical`.

## Run times

Wall time of each run in that whole `signoff run`, on 8 cores with eight ngspice runs at a
time, each on one thread. The whole run took 817 s (13.6 minutes), of which 250 s were the rerun
of the planted fault at typical.

| Bench | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| `macro` | 220 s | 190 s | 224 s | 212 s | 190 s |
| `search` | 122 s | 14 s | 243 s | 11 s | 161 s |
| `energy` | 13 s | | | | |
| `ratio` | 42 s | | | | |
| `hold` | 12 s | 11 s | 10 s | 10 s | 10 s |
| `leakage` | | | 2 s | | |
| `mismatch`, per sample | | 13 s | 15 s | | |

The `search` bench at slow and sf stops after its first run, because that run already fails.
The `mlsa` bench has no row, so `signoff run` leaves it out. Run it with
`signoff sim signoff/violetmatchline.toml mlsa --corner C`.

## Design records

`doc/design_review.rst` holds the review of the plan with the test or run that covers each
finding, and `doc/design_notes.rst` the design failures met so far with their causes and fixes.
