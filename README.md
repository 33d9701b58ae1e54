# violetmatchline

violetmatchline is a 16-entry by 16-bit ternary CAM search macro for the packet classifier of a
router line card, in IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -40 C to 85 C). Each entry has a
NOR-type match line that idles at ground and is charged by a small current while the sense enable
SE is high. Its active-feedback match-line sense amplifier (MLSA) adds charging current once the
line passes a referenced onset voltage, so a matching line crosses quickly while a missing line
only draws the small current. The 16 MLSA outputs form the match vector: each output follows its
line's decision while SE is high and is held from the falling edge of SE, and a registered priority encoder gives the address of the lowest matching entry
with a valid flag. The datasheet, `doc/datasheet.rst`, describes the macro as you use it.

```
 kp/kn[15:0] -> sl_driver x32 -> SL, SLB -----------------------+
 da/db[15:0], WE -> bl_driver x32 -> BLA/BLAB, BLB/BLBB --------+
 wlin[15:0] -> wl_driver x16 -> WL -----------------------------+
                                                                v
 ml_bias (VDDB) -> VBIAS, VREF -> 16 rows of [16 tcam_cell, ml_precharge, mlsa] -> match[15:0]
 SE -> se_driver (VDDSE) -> se_l, seb_l, rst_l -----------------^                 |
 clk, rst_n, search ---------------------------------------> prio_encoder <-----+ -> addr[3:0], valid
```

## Results

The figures below come from ngspice with the kit's sg13_lv models. A figure marked *schematic*
is from the block netlists with estimated wire loads, and one marked *extracted* is from the
Magic extraction (capacitance only) of the drawn row. Unless a row says otherwise, the figures are from the whole CI run of this revision (`.ci/run`, which runs `signoff run` on `signoff/violetmatchline.toml`, `signoff/row.toml` and `signoff/passives.toml`); `make check` repeats those runs. A limit that is not met is
marked **unmet** and stands in `signoff/pending` with its reason.

| Row | Limit | Corner | Figure | Source | Status |
|---|---|---|---|---|---|
| Wrong bits of the whole circuit at typical alone, encoder address and valid bits included (`function_typical`) | 0 | typical | 0 | schematic, encoder in Icarus | met |
| Wrong bits of the whole circuit, encoder included (`function`) | 0 | all five | 0 at every corner | schematic, encoder in Icarus | met |
| Search delay at the earliest correct strobe (`search_delay`) | 2.0 ns | all five | 1.201 ns at typical, 1.641 ns at slow, 1.031 ns at fast, 1.26 ns at sf, 1.475 ns at fs | extracted | met |
| Search delay at the operating strobe (`operating_delay`, the project's own row) | 2.0 ns | all five | 1.799 ns at typical, 1.794 ns at slow, 1.8 ns at fast, 1.798 ns at sf, 1.794 ns at fs | extracted | met |
| Operating strobe less the earliest correct strobe (`strobe_margin`, the project's own row) | at least 0.3 ns | slow | 0.34 ns | extracted | met |
| SE at 50 % to the last MATCH edge or the closed latch (`after_strobe`, the project's own row) | 0.2 ns | slow | 0.16 ns | extracted | met |
| Match-line energy per bit per search (`ml_energy`) | 2.0 fJ | typical | 2.114 fJ | extracted | **unmet** |
| Energy against the reference scheme (`energy_ratio`) | 0.7 | typical | 0.734 | schematic | **unmet** |
| False decisions over 100 mismatch samples each (`mismatch_errors`) | 0 | slow, fast | 0 of 100 at slow, 0 of 100 at fast | schematic | met |
| Smallest sense margin over the samples, static trip less miss level (`sense_margin`, reported) | reported | slow, fast | 51.6 mV at slow, 88.5 mV at fast | schematic | stretch, printed |
| False decisions over 100 mismatch samples each at ff, 1.32 V and 85 C with typical and wcs passives (`mismatch_passives`, `signoff/passives.toml`) | 0 | fast_rc_typical, fast_rc_wcs | 0 of 100 at typical passives, 0 of 100 at wcs | schematic | met |
| Smallest sense margin at those two corners (`sense_margin_passives`, `signoff/passives.toml`, reported) | reported | fast_rc_typical, fast_rc_wcs | 82.3 mV at typical passives, 79.8 mV at wcs | schematic | stretch, printed |
| One-bit miss held for ten sense phases (`feedback_stability`) | 0 | all five | 0 | schematic | met |
| Idle cell leakage in its vss pin (`cell_leakage`) | 4 nA | fast | 2.884 nA | schematic | met |
| MATCH held 1 us with SE low (`latch_hold`, the project's own row) | 0 | fast | 0 failures | schematic | met |
| Bias unit current, low side (`bias_current_low`, own row) | at least 0.784 uA (0.85 of typical) | typical, slow, sf | 0.9227, 0.8142, 0.9929 uA | schematic | met |
| Bias unit current, high side (`bias_current_high`, own row) | at most 1.384 uA (1.5 of typical) | typical, fast, fs | 0.9227, 1.002, 0.765 uA | schematic | met |
| Bias headroom (`bias_headroom`, own row) | at least 50 mV | all five | 65.4 mV at slow, 317.8 mV at typical | schematic | met |
| Supply ramps that leave the bias without current (`startup`, own row) | 0 | all five | 0 of 2 at every corner | schematic | met |
| Bias settling after the all-match kick (`bias_settling`, own row) | 4.0 ns | all five | 1.99 ns to 2.23 ns | schematic | met |
| Wrong decisions of the drawn row alone (`row_wrong_decisions`, `signoff/row.toml`) | 0 | all five | 0 at every corner | extracted | met |
| Operating delay of the drawn row alone (`row_operating_delay`, `signoff/row.toml`) | 2.0 ns | all five | 1.802 ns at typical, 1.799 ns at slow, 1.803 ns at fast, 1.801 ns at sf, 1.801 ns at fs | extracted | met |
| ML of the drawn row (`row_ml_capacitance`, `signoff/row.toml`) | 23 fF | typical | 24.2 fF | extracted | **unmet** |
| Sense node of the drawn row (`row_sense_node`, `signoff/row.toml`) | 2.8 fF | typical | 3.058 fF | extracted | **unmet** |
| Sense node wiring of the drawn row (`row_sense_wire`, `signoff/row.toml`) | 0.5 fF | typical | 1.009 fF | extracted | **unmet** |
| Feedback node of the drawn row (`row_feedback_node`, `signoff/row.toml`) | 2.0 fF | typical | 2.567 fF | extracted | **unmet** |
| Largest phase wiring in the row of the drawn row (`row_phase_wire`, `signoff/row.toml`) | 0.5 fF | typical | 0.869 fF | extracted | **unmet** |
| Model search delay against the extracted row's (`model_delay`) | 10 % | typical | 2.52 % | model, extracted | met |
| Encoder testbench failures (`encoder_bench`) | 0 | typical | 0 | Icarus | met |
| Unknown or wrong encoder outputs after reset (`encoder_reset`) | 0 | typical | 0 | Icarus | met |
| Encoder setup slack, worst of slow and fast, 5 % derate (`encoder_setup_slack`) | at least 0 | typical | 0.68 ns | routed layout | met |
| Encoder hold slack, worst of slow and fast, 5 % derate (`encoder_hold_slack`) | at least 0 | typical | 0.062 ns | routed layout | met |
| Encoder detailed-route and antenna violations (`encoder_routing`) | 0 | typical | 0 | routed layout | met |

The stretch rows (1.0 fJ per bit, 1.2 ns) are printed by the run and gate nothing. The drawn row
passes the kit's KLayout DRC with no error and matches its schematic in netgen LVS. Each of the four
planted faults (below, under Benches) fails its row in the run.

The extracted row decides at all five corners, and its earliest correct strobe at slow is 1.46 ns,
0.34 ns before the operating strobe at 1.8 ns. The schematic row, which carries the drawn row's
extracted wire and junctions, finds its earliest strobe within 0.04 ns and its search delay within
4.5 % of the extracted row's at every corner (3.2 % at typical, 1.0 % at slow), and its operating
delay within 1 % (`signoff sim signoff/violetmatchline.toml search --corner C --schematic`, table
below). The search delay at the earliest strobe is ill-conditioned with the following latch, because
a match that formed at the last moment resolves slowly and the 10 ps grid lands at a different
distance from each view's boundary. The plan's 1.3 ns at slow is missed: from the static trip to the
feedback node at mid-supply the hand-over still takes 0.58 ns at slow, against 0.45 ns, so SE falls
at 1.8 ns instead of 1.7 ns for the 0.3 ns margin. The sense cell's node table is missed on the ML,
the sense and feedback nodes and seb_l (Layout, below). The energy per bit fell from 2.619 fJ to
2.114 fJ with the compact cell and the following latch, and the ratio sits at 0.734; both wait for
the one-match stream of the plan.

| Search bench at five corners (ns) | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Earliest correct strobe, extracted (schematic) | 1.16 (1.18) | 1.46 (1.47) | 0.99 (1.03) | 1.18 (1.19) | 1.39 (1.41) |
| Search delay, extracted (schematic) | 1.201 (1.239) | 1.641 (1.658) | 1.031 (1.051) | 1.26 (1.317) | 1.475 (1.496) |
| Operating delay, extracted (schematic) | 1.799 (1.812) | 1.794 (1.812) | 1.8 (1.809) | 1.798 (1.811) | 1.794 (1.811) |
| Strobe margin, extracted (schematic) | 0.64 (0.62) | 0.34 (0.33) | 0.81 (0.77) | 0.62 (0.61) | 0.41 (0.39) |
| SE at 50 % to the closed latch, extracted (schematic) | 0.107 (0.107) | 0.16 (0.16) | 0.079 (0.079) | 0.131 (0.131) | 0.13 (0.13) |

The extracted figures are from the whole CI run, the schematic ones from `signoff sim` at each
corner on the same sources.

The line model gives the search delay at typical within 2.5 % of the extracted row's (1.170 ns
against 1.201 ns, earliest correct strobes 1.13 and 1.16 ns), with the release kick from its own
block run and the latch's delay taken against the lead of the crossing before the close. Over 1000
random 16-entry searches (`make model-records`, seed 1) the model decides no line wrongly, and its
energy from the release to the strobe is 18.55 fJ for a matching line and 13.27 fJ to 13.28 fJ for
any count of mismatching bits from 1 to 16.

In the fully masked search of the whole circuit, where all 16 lines feed back at once, VBIAS moves
by 9.5 mV to 18.6 mV and VREF by 6.2 mV to 10.4 mV over the five corners (`vbias_kick_mv`,
`vref_kick_mv` of the `macro` bench). The reference scheme of the ratio is a precharge-high match
line with an inverter sense and the same output latch and SE driver, on the same two rows and
timing, with its customary search-line reset (both lines low while SE is low, the key applied at
the SE rising edge). In the same run each of its missing lines draws 39.14 fJ per search,
against C_ML VDD<sup>2</sup> = 31.76 fJ from its own restore charge.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (with ngspice and its
Icarus bridge for `d_cosim`, Icarus Verilog, Yosys, OpenROAD with the flow scripts under
`$FLOW_HOME`, Magic, netgen, KLayout, the `signoff` command and the IHP SG13G2 PDK under
`$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, draws the row, compiles the encoder, writes the pattern with don't-care bits into the whole circuit at typical and searches it, then prints each match vector and the encoder's address and valid flag beside the expected ones, the search delay and the energy per bit |
| `make check` | installs the Python packages, runs the pytest suite, then `signoff run` whole on `signoff/violetmatchline.toml`, `signoff/row.toml` and `signoff/passives.toml` |

`make typical` also prints every row that its three benches feed, as `signoff sim` judges them at
typical. It shows the row `strobe_margin` there too, though that row holds at slow alone. A missed
row doesn't stop the job, because the verdict belongs to `make check`.

`signoff` is a tool this project needs. It is installed on the machine, not in the repository.
Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which `.ci/run` prints after the run, together
with the run's wall time and core-minutes.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the critical row with `layout/row.py` into `build/layout/tcam_row.gds` |
| `make picture` | redraws `doc/row_layout.png` from that GDS (needs the klayout Python module) |
| `make tables` | sweeps the gm/ID, threshold, on-resistance, delay and drain-capacitance tables from the kit at the five corners into `build/tables` (about 1.5 minutes on 4 cores); the sizes in `circuits/` were chosen from them |
| `make levels`, `make stimulus` | rewrite the generated row and slice netlists in `levels/` and the bench stimulus in `benches/stimulus/`, which are committed with their generators in `scripts/` |
| `make crossings` | runs the short benches at the crossings of the supply, temperature and passive ranges into `build/crossings/table.md`, outside CI |
| `make model-records` | runs the `model` bench at typical into `build/model`, then 1000 random 16-entry searches on the line model with seed 1 into `build/model/records.md`, outside CI |
| `make encoder` | runs the encoder's Icarus testbench and reset test, then the stock OpenROAD flow into `build/flow` |
| `make noise` | runs the `noise` bench at the five corners into `build/noise`, outside CI; ngspice has no periodic noise analysis, so this `.noise` run at the one-bit-miss DC state is the noise estimate |
| `make plots` | redraws the datasheet's plots in `doc/` from the run folders of a whole `signoff run` in `build/signoff/violetmatchline` |

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `tcam_cell` | wl bla blab blb blbb sl slb ml vdd vss | two 6T cells and two compare stacks, data device at the ML |
| `sl_driver` | in out vdd vss | two inverter stages per search line |
| `bl_driver` | d we bl blb vdd vss | drives a bitline pair while WE is high, holds both high otherwise |
| `wl_driver` | in wl vdd vss | two inverter stages per row |
| `se_driver` | se se_l seb_l rst_l vdd vss | once per array on VDDSE: seb_l one stage from SE, se_l two, and the late phase rst_l, which rises four stages after se_l falls and falls three stages after SE rises |
| `ml_precharge` | ml seb_l rst_l vbias vdd vss | hold-low of rst_l and seb_l in series, so it pulls the ML only after the latch has closed and lets go as SE rises; one bias unit of base current switched by seb_l |
| `ml_bias` | vbias vref vdd vss | always-on threshold-referenced loop (VGS across rhigh, long-channel follower) with its start-up, the onset replica at 4.3 times the input's current density, 1 pF kit MIM capacitors on both outputs |
| `mlsa` | ml se_l seb_l rst_l vref vbias match vdd vss | common-gate referenced input with a six-unit load and a release kick on the load node, feedback source switched off by seb_l at the strobe, clamp, regeneration, sense-node reset, `follow_latch` |
| `follow_latch` | d se_l seb_l q vdd vss | q follows the complement of d while se_l is high and holds it while se_l is low: a clocked input inverter with its clock devices at the rails, a light storage node with a clocked keeper, and an output inverter for the next stage; four clocked devices |
| `ml_latch` | d se_l seb_l q vdd vss | static master-slave latch, q takes the complement of d at the falling edge of se_l, for the reference scheme |
| `ref_sense` | ml se_l seb_l match vdd vss | PMOS precharge, keeper, inverter sense and `ml_latch`, for the energy ratio only |
| `tcam_row` | wl se_l seb_l rst_l vbias vref ml match vddml vddc vss and the 96 column lines | the critical row as drawn: 16 `tcam_cell`, `ml_precharge` and `mlsa`, bit 0 at the sense end |
| `prio_encoder` (`rtl/prio_encoder.sv`) | clk rst_n search match[15:0] addr[3:0] valid | lowest index wins, outputs registered on clk with an asynchronous active-low reset, the search flag registered beside the match vector |

The stored value is encoded as QA = 1, QB = 0 for 0, QA = 0, QB = 1 for 1, and QA = QB = 0 for a
don't care. A masked key bit drives both search lines low. The supplies are separate nets: VDDML
for `ml_precharge` and `mlsa`, VDDB for `ml_bias`, VDDSE for `se_driver`, VDDS for the
search-line drivers, VDDW for the write and wordline drivers and VDDC for the cells.

A search is one 4.0 ns cycle. The key changes at the clock edge while every ML is held at ground,
SE rises 0.15 ns later, once the search lines have settled, and falls at 1.8 ns. While SE is high
each output follows its MLSA's feedback node, so a match shows as soon as its line feeds back and a
line that matched in the search before clears at the SE rise. The falling edge of SE closes the
latch, and the outputs are final once it has closed. The feedback source is cut by seb_l at the
same edge, and the late phase rst_l then pulls the ML and the sense node low. `benches/timing.inc`
holds these times, and every bench reads it.

## Layout

The critical row is drawn by `layout/row.py` with gdstk, under the kit's ordinary logic rules.
Each ternary cell is 3.40 um wide and 8.96 um tall and tiles by translation. Storage cell B is
cell A mirrored about the VDDC rail. The ML runs on Metal1 along the cells' lower edge, the wordline
on GatPoly along the row, and the six column lines of each cell (bla, blb, sl, slb, blab, blbb) on
Metal3. VDDC and VDDML have separate NWells.

The sense end at bit 0 is one compact cell of `ml_precharge`, `mlsa` and its 12-device
`follow_latch`, about 11.3 um wide and 8.2 um deep. It hangs below the cells' lower vss rail and is
drawn mirrored, so that the input's outer ML contact sits 1.0 um from cell 0 and meets the cells' ML
line with a short Metal1 riser. Every device is a short strip with vertical gates, and the strips are
stacked so that the gates of one net line up. seb_l is one straight poly column through its seven
devices and se_l one through both latch rows. rst_l is one column through both reset stacks, and the
feedback node one column from the regenerative pull-up through the feedback switch and precharge rows
to both latch input devices.

From the vss rail down you find the hold-low stack, then one strip with the input's three fingers,
the sense reset stack and the inverter's NMOS on the reset stack's vss contact, with the clamp
beside it. The input gates are joined by a poly bar under their row and contacted below it (vref).
The release kick (`xkick`, a 0.15/0.30 um NMOS gate capacitor) is placed past the input's outer ML
contact, under the edge of cell 0, with both diffusions tied down to the vss rail. Its gate reaches
the nearest load-node contact on Metal2, because the cells' ML line on Metal1 lies between the two.
One NWell follows, with the load's six fingers, the inverter's PMOS on the load's last supply
contact, the load switch, the pull-up and the feedback source in one row, then the feedback switch,
the precharge source and switch in line with the VDDML rail over the load fingers, and the latch's
PMOS row. The latch's NMOS row sits on a second vss rail. Its input stacks have their clock devices
at the rails and their data devices at the storage node, and its two rows run in opposite orders
about the feedback column, so that neither clock crosses that column. The sense node is one Metal1
bar over the input row, which both inverter gates reach directly. The inverter NMOS gate is
contacted on its left side, at the load switch's sense riser, so the bar ends there and not beside
the feedback drain's riser. The ML contacts are joined on Metal2 under the input row, and that wire
runs up the block's outer edge to the clamp and the precharge switch. The load node is joined on
Metal2 over its row, se_l is contacted over the latch's NMOS row, and the latch's sb node runs on
Metal2. The phases, vbias, vref and match are Metal1 labels on the cell's own contacts.

Every device width and length of the block is a named constant at the top of `layout/row.py`. The
rows of the feedback devices and of the latch are spaced for widths up to 0.45 um (`WIDE_ROOM`), so
those sizes can change without a redraw. That room costs about 0.03 fF each on the feedback node,
seb_l and se_l at the present sizes.

![the drawn row](doc/row_layout.png)

| Drawn row | Figure | Source |
|---|---|---|
| Area (`tcam_row.area_um2`, the row's bounding box) | 928.2 um<sup>2</sup>, of which about 94 um<sup>2</sup> is the sense cell's own box | `signoff run signoff/row.toml --only drc,lvs,pex` |
| Cell pitch and height | 3.40 um by 8.96 um | `layout/row.py` |
| C_ML at typical, by a 2 uA charge from ground | 24.21 fF extracted, 24.14 fF on the schematic row with the extracted wire (budget 23 fF) | `row_nodes` bench, below |
| ML wiring | 10.29 fF in all, 5.93 fF of it to vss, 1.13 fF to the sl lines and 1.01 fF to the slb lines | the extraction that the `row_nodes` bench reads |

The node table of the sense cell comes from the `row_nodes` bench at typical,
`signoff sim signoff/row.toml row_nodes --corner typical` on the extracted row, and the same
command with `--schematic` on the schematic row, which carries the extracted wire of every node and
the drawn junctions of the sense end. Each node's capacitance is measured by a ramp, and its wire is
the extraction's capacitance on that net, coupling to the phases and the ML included. The rows of
`signoff/row.toml` hold the extracted figures to the plan's node table.

| Node | Budget | Extracted row | Schematic row |
|---|---|---|---|
| ML (`ml_ff`) | at most 23 fF | 24.21 fF, 10.29 fF of it wire | 24.14 fF |
| Sense node (`sense_ff`) | at most 2.8 fF, at most 0.5 fF of it wire | 3.06 fF, 1.01 fF of it wire | 3.00 fF |
| Feedback node (`feedback_ff`) | at most 2.0 fF | 2.57 fF, 1.37 fF of it wire | 2.57 fF |
| seb_l wiring | at most 0.5 fF | 0.87 fF | the same, from the extraction |
| se_l wiring | at most 0.5 fF | 0.42 fF | the same |
| rst_l wiring | at most 0.5 fF | 0.31 fF | the same |

Only rst_l and se_l are within their budgets on the drawn row. The design notes (Compact sense cell)
list where each node's wire goes, and why the latch was not moved onto the load row.

## Departures from the plan

- `mlsa` has a `vbias` port. Its load current is a mirror of the bias unit current, the same one
  that the onset replica in `ml_bias` carries, so the onset tracks the corner only if both come
  from VBIAS.
- The onset is not VON = I R. The replica in `ml_bias` runs its two units at 4.3 times the input's
  current density, and the input passes its load current into the line until the line reaches the
  difference of the two gate-source drops, about 0.14 V. No resistor sets it, so it does not fall
  with rhigh at fast transistors with typical or wcs resistors.
- `ml_precharge` takes seb_l and rst_l rather than se_l and seb_l. Its hold-low is a series stack
  of the two, so it starts only after the latch has closed and the feedback is cut, and lets go
  as soon as SE rises, without waiting for the late phase.
- The MLSA's output latch is its own leaf, `follow_latch`, which follows the feedback node while SE
  is high and which the strobe only closes, so the latch's setup and clock-to-output times are off
  the match's path. The reference scheme keeps the sampling `ml_latch`, because its lines start
  every search looking like matches and a following latch would pulse on every missing line. A
  miss is timed at the closed latch (seb_l and se_l past mid-supply) in the search and operating
  delays.
- The MLSA carries a release kick, a 0.15/0.30 um gate capacitor on its load node, which is at VDD
  while SE is low and dumps its charge through the sense node into the line at the release. It is
  sized at fast, where a larger one lifted the sense node past its trip by itself.
- SE falls at 1.8 ns, not 1.7 ns. The slow corner's earliest correct strobe is 1.46 ns on the
  extracted row, not the 1.3 ns of the plan, and the 0.3 ns margin needs the later strobe. A
  missing line draws its charging current 0.1 ns longer for it.
- The sense margin of the `mlsa` and `mismatch` benches is the sample's static trip, from a DC sweep
  of its own ML on the same mismatch draw, less its one-bit-miss level at the strobe. The release
  kick lifts a matching line steeply from ground, so the dynamic onset of the plan's first
  definition can't be found at slow and sf; its margin is printed beside as `onset_margin_mv` where
  it exists.
- The schematic rows carry the drawn row's extracted wire on the ML, on every inner node of the
  MLSA and latch and on the phases, with the couplings between them (`scripts/gen_levels.py`), and
  the sense end's devices and the compare stacks carry their drawn junctions with `pre_layout=0`
  (`scripts/drawn_junctions.py`), because the kit's pre-layout estimate would count the wiring twice.
  The `search` bench's schematic view runs the drawn row's schematic inside `tcam_row_wired`, which
  adds that wire.
- The one-line slice of the `mlsa`, `mismatch` and `hold` benches drives only the search lines of
  bits 0 and 15 with `sl_driver`, where the keys change, and holds the other 28 at their key through
  1 kOhm, about a driver's output resistance at typical, which keeps a mismatch sample at about 370
  transistors.
- The ratio, sense, hold and latch-hold slices hold every bitline at VDDC through 10 ohm and every
  wordline low through an idle `wl_driver`, because nothing is written in them, and set the stored
  pattern with `.ic` lines. The search and energy benches, which run the extracted row, store
  their two rows through the rows' own ports instead, because the extraction keeps Magic's inner
  net names: both wordlines are high in the operating point with the first word on bitlines driven
  from the bench through 500 ohm, then the second row's differing bit is rewritten, and the
  searches start one write cycle (2 ns) later. The macro bench has the real write drivers and
  writes the pattern.
- In the whole circuit, rows 2 to 15 hold their column-0 cell and lump the other 15 cells of the ML
  and WL as estimated capacitance, with their own `ml_precharge` and `mlsa`. Their expected match
  bit follows from column 0 alone.
- Where a slice holds fewer than 16 rows, the absent rows' gate loads on the SE phases (from the
  `phase_load` bench) and the drawn row's own phase wire are lumped on the phase nets, so
  `se_driver` always drives its full 16-row load.
- Both bias outputs carry 1 pF, not 0.2 pF, because 0.2 pF let VREF move by 100 mV when all 16
  lines matched at once.
- Every simulation runs with `rshunt=1e12`, 1 TOhm from every node to ground. The static latch
  no longer needs it for the operating point, but the storage and compare-stack nodes of
  `tcam_cell` carry no DC conductance at -40 C, and the whole circuit's transient at slow then
  runs over ten times as long. The shunts draw about 1 pA and end on ground, not on a cell's vss
  pin.
- SE rises 0.15 ns after the clock, not 0.3 ns. At slow the search lines pass 90 % of their swing
  0.26 ns after the clock and seb_l releases the ML at 0.29 ns, so no missing line is caught, and
  the sense window grows by 0.15 ns. A missing line draws its charging current that much longer,
  which moved the energy ratio from 0.725 to 0.752.
- The line model has three states, not two: the ML, the sense node and the feedback node. On the
  extracted row at typical the feedback node takes about 0.2 ns from the inverter's trip to
  mid-supply, and a model that switched the feedback with the inverter's static transfer found its
  earliest correct strobe at 0.99 ns against the row's 1.47 ns. The latch follows the feedback
  node while SE is high, so a match is kept when the feedback node crosses the latch's input
  threshold at least a setup time before seb_l closes the input, its MATCH edge follows that
  crossing by the latch's own delay, and a miss is timed at the latch's close. The threshold comes
  from the open latch's transfer, and the setup time and delay from the drawn latch, its input
  replaying the model's own feedback node (design notes).
- The `macro` deck sets `xtrtol=7`. Once an XSPICE device is in a circuit, ngspice lowers trtol to 1
  for the whole of it, and the run took 1.7 times as long with the same figures.
- The drawn row's testbench in `signoff/row.toml` includes its bias and drivers as schematic
  fixtures from the deck, and the configuration lists only the drawn row and its leaves, so its
  rows are judged on the extraction.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `macro` | whole circuit: writes 46 cells, then one unmeasured and five measured searches (one fully masked) and one idle cycle, with the priority encoder in Icarus on the MLSA outputs | `wrong_bits` (cells, match bits, encoder address and valid bits), `wrong_addr_bits`, `wrong_valid_bits`, `vbias_kick_mv`, `vref_kick_mv` |
| `model` | block runs of the MLSA, precharge, cell and bias currents, the drawn row's node capacitances, its release kick and its latch replaying the model's feedback node, then the line model's strobe search and the drawn row's, on either view | `delay_error_pct`, `model_delay_ns`, `row_delay_ns`, `charge_ua`, `onset_mv`, `input_onset_mv`, `kick_fc`, `latch_threshold_mv`, `latch_setup_ns`, `latch_delay_ns`, `line_energy_k0_fj` to `line_energy_k16_fj` |
| `encoder` (no corners) | `prio_encoder` in Icarus: a self-checking testbench around a reference model, and a reset test with the match vector unknown until the first search | `failures`, `reset_failures` |
| `encoder_flow` (no corners) | `prio_encoder` through the kit's stock OpenROAD flow on `sg13g2_stdcell`, timed at the slow and fast Liberty corners with a 5 % derate | `setup_slack_ns`, `hold_slack_ns`, `violations`, `area_um2` |
| `search` | two drawn rows with drivers, SE driver and bias, on the extracted view or with `--schematic` on the schematic with the extracted wire; the measured search's strobe bisected on a 10 ps grid (eight runs a corner) | `delay_ns`, `operating_delay_ns`, `strobe_margin_ns`, `after_strobe_ns`, `output_change_ns` (clock edge to the first output move) |
| `energy` | the same two rows, one match and one one-bit miss at the operating timing | `fj_per_bit` and its parts per phase |
| `ratio` | two schematic rows with wire loads beside two reference rows, each scheme with its own SE driver | `energy_ratio`, `reference_miss_line_fj`, `cml_vdd2_fj` |
| `mlsa` | one schematic row with its bias, SE driver and the drivers of the search lines at both ends: a match, then a far-end one-bit miss to 0.3 ns past its strobe, then DC sweeps of the same MLSA's forced ML and of its latch input | `false_decisions`, `miss_level_mv`, `static_trip_mv`, `sense_margin_mv`, `release_to_trip_ns`, `trip_to_feedback_ns`, `onset_mv`, `overshoot_mv`, `onset_margin_mv`, `latch_input_margin_mv`, `static_sweep_s`, `charge_ua` |
| `mismatch` | the `mlsa` deck without the latch sweep (`benches/mismatch.sp`), run as fixed-seed samples | the `mlsa` figures but the latch's |
| `hold` | the same row, a one-bit miss held in evaluation for ten sense phases | `false_matches` |
| `latch_hold` | two rows, a latched match and miss held 1 us with SE low at fast while the key changes | `hold_failures`, droop, phase edges |
| `bias` | `ml_bias` with the mirrors of 16 rows | `unit_ua`, `headroom_mv`, `vbias_mv`, `vref_mv` |
| `startup` | `ml_bias` from supply ramps of 1 us and 10 ns, then 16 matching rows switched on at once | `failed_ramps`, `settle_ns`, kicks |
| `leakage` | one idle cell in each stored state with its drivers, current in its vss pin | `cell_na` |
| `phase_load` | the SE phase load of one row (no row; it feeds the slice estimates) | `se_l_ff`, `seb_l_ff`, `rst_l_ff` |
| `noise` (no row, `make noise`) | one line held by one missing bit, its feedback node at VDD, `.noise` at that DC state from 1 kHz to 100 GHz | `miss_level_mv`, `ml_noise_uv`, `sense_noise_uv` |
| `row_nodes` (`signoff/row.toml`) | the drawn row on either view: its ML charged from ground by 2 uA with its sources, stacks and input off, and voltage triangles on its sense and feedback nodes; the wire of each node from the extraction (or from the levels on the schematic view) | `ml_ff`, `sense_ff`, `feedback_ff`, each node's `*_wire_ff` and `*_ground_ff`, and the couplings between the nodes |
| `row_search` (`signoff/row.toml`) | the extracted row alone with its fixtures: a write, then a miss, a match and a miss at the operating strobe | `wrong_decisions`, `operating_delay_ns`, `after_strobe_ns` |

The two-row benches start with one unmeasured search of the opposite outcome, so that each
measured output has an edge to time; the `mlsa` and `mismatch` benches do not, because the
following latch keeps nothing from before a search. The inputs come from PWL sources with 60 ps edges through 500 ohm, and each MATCH output
carries 2 fF for the next stage. The measurement code and the line model in `violetmatchline/`
have pytest tests on synthetic waveforms and cases with known answers in `tests/`. Four faults are
planted, each a patch that the check applies to a copy:

| Patch | Slip | Must fail |
|---|---|---|
| `tests/faults/swapped_search_lines.patch` | one compare stack gated by the wrong search line | `function_typical` |
| `tests/faults/wide_bias_diode.patch` | the bias loop's unit diode twice as wide as the row sources, which halves the line model's charging current (`model.charge_ua`, 6.57 to 3.12 uA at typical, schematic, from the `model` bench's block runs on a patched copy, outside CI) | `bias_current_low` |
| `tests/faults/highest_index_wins.patch` | the priority encoder lets the highest matching index win | `encoder_bench` |
| `tests/faults/row_missing_contact.patch` | a contact left out of the drawn row | LVS of the drawn row (`signoff/row.toml`) |

## Run times

Wall time of each run in the whole CI run of this revision (`.ci/run` on a clean clone with an
empty HOME, 8 cores, `signoff run` with four jobs, one thread per ngspice run), taken from the file
times of its run folders. It took 31.3 minutes wall and 112.1 core-minutes (6,649 s user and 78 s
system CPU time of every process the run waited for), alone on the machine. By that CPU time a
machine with two cores needs about an hour, an estimate that was not run.

| Bench | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| `bias` | 27 s | 27 s | 26 s | 28 s | 27 s |
| `encoder` | 0 s |  |  |  |  |
| `encoder_flow` | 73 s |  |  |  |  |
| `energy` | 21 s |  |  |  |  |
| `hold` | 8 s | 8 s | 10 s | 9 s | 8 s |
| `latch_hold` |  |  | 39 s |  |  |
| `leakage` |  |  | 2 s |  |  |
| `macro` | 207 s | 199 s | 213 s | 201 s | 387 s |
| `mismatch` |  | 7.9 s a sample | 8.5 s a sample |  |  |
| `model` | 356 s |  |  |  |  |
| `ratio` | 40 s |  |  |  |  |
| `search` | 191 s | 142 s | 169 s | 147 s | 136 s |
| `startup` | 112 s | 116 s | 109 s | 108 s | 102 s |
| `row_search` (`signoff/row.toml`) | 25 s | 31 s | 28 s | 31 s | 22 s |
| `row_nodes` (`signoff/row.toml`) | 19 s |  |  |  |  |

`signoff/passives.toml` runs the `mismatch` bench at ff, 1.32 V and 85 C with typical and wcs
passives, 8.1 s and 7.8 s a sample. The `search` bench bisects eight strobes at each corner on the
extracted row, and the `model` bench runs the same strobe search of the extracted row besides its
block runs and six latch replays. The mismatch sample runs a match and a one-bit miss to 0.3 ns past
the last strobe and one DC sweep of the same MLSA's ML, on a slice that drives only the two end
search lines. The 400 mismatch samples take about 54 core-minutes of the run.

## Design records

`doc/datasheet.rst` describes the macro as you use it, with its plots in `doc/` (drawn by
`scripts/datasheet_plots.py` from the run folders of the whole CI run, `make plots`).
`doc/design_review.rst` holds the review of the plan and of the first cut with the test or run
that covers each finding, and `doc/design_notes.rst` the block tables (bias, MLSA at five corners,
energy per phase, crossings), the line model's records and the design failures met so far with
their causes and fixes.
