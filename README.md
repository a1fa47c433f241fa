# Exit-Swing

CMOS/CML boundary cells for the IHP SG13G2 open kit, ported from the textbook serial-link
transmitter (inverter pre-driver, resistor-loaded CML stage with a mirrored tail, on-chip
termination). Each cell is drawn by our own generator from the kit's rule table, signed off with
the kit's own tools, characterised after extraction, and delivered as a LEF block with a measured
table and a datasheet of measured figures.

Cells now: **CMOS2CML_X1** (the transmitter, small form) and **CML2CMOS_X1** (the receiver), each
with Liberty per corner and a Verilog model, and the link of the two through the reference line.
Next: CMOS2CML_X2, CML_BIAS, TERM50, CML_BUF, then CML_MUX2, a 4:1 serialiser, a segmented driver
and a voltage-mode driver, and the demo block (its SDC and corner list are written already).

## The two commands

On a fresh machine of the `chip` kind (ngspice 45, KLayout 0.30, Magic 8.3, the kit under
`PDK_ROOT=/opt/pdk`, pyenv's Python 3.11 and 3.12), from the repository root:

```sh
make            # build and sign off the library: every cell from source, DRC, LVS, XOR, PEX, ngspice, views
make test       # the test suite (CI runs exactly this, via .ci/run)
```

Both install what they use first (`pip install -e .` into Python 3.11: gdstk, numpy, matplotlib,
pytest, klayout, pypdf); the first extraction creates `.venv-kpex` (Python 3.12, klayout-pex 0.6.12 via
uv). `make library JOBS=N` bounds the parallel ngspice runs (one thread each).
On this machine (8 cores) `make` took about 11.5 minutes at commit c955c16. `make test` runs 1382
tests. `.ci/run` on a clean clone with an empty HOME (`/usr/bin/time -v taskset -c 2-7 bash .ci/run`)
at commit 2f22ebb took 2564 s on six cores, 9226 CPU-seconds: green, every handed-over case caught.
At c3d49e0 the same command had taken 1095 s on six cores (4000 CPU-seconds) and 2164 s on two.
**CI inside an hour on two cores is not met** (a row of NOT_MET.md): at 2f22ebb the same command
on two cores (`taskset -c 0,1`, run beside the six-core one) was green in 4798 s, 80 minutes, 8598
CPU-seconds; at 9384ba8, on six cores (the two-core run beside it for most of the time), green in
2067 s, 7660 CPU-seconds (two cores give 7200
in an hour). What issues 31 and 32 added is, as measured in this session, about
1000-1500 of them: the receiver's history and worst-pattern benches on the sign-off form (about 420),
the link's nine independent runs, A's 51 lone edges, the min/max swap gate (about 150). The rest of
the rise from 4000 was not explained in this session; one unchanged fixture (`tests/test_abut_stagger.py`,
three kit DRC runs side by side) took 90 s on six otherwise idle cores, where this README had given
30-43 s for its longest DRC run, which hints at a slower machine that day but does not prove it.

Only `PDK_ROOT` comes from the caller. Every tool (the kit's DRC and LVS, kpex, Magic, ngspice) gets
`PDK=ihp-sg13g2` from the code (`exitswing.kit.tool_env()`), whatever `PDK` the caller's environment
holds (this machine's default names another installed kit). A `PDK_ROOT` without the kit under it
stops `make` at once with a `nokit` error that names that `PDK_ROOT`.

## What `make` does, per cell (`python3 -m exitswing.build`)

1. `cells/<NAME>/layout.py` draws the cell with gdstk from `exitswing/rules.py` (values parsed from
   the kit's DRC deck: the JSON table and the maximal deck's literals, never typed) and
   `exitswing/template.py` (the fixed template) -> `build/<NAME>/<NAME>.gds`.
2. The kit's `run_drc.py --no_density` (extra rules on) on the cell and on each abutment
   placement the LEF's `SYMMETRY X Y` allows against another copy: R0|R0, MY|R0 (left edge to left
   edge), R0|MY (right edge to right edge), MX above (sharing VDD) and MX below (sharing VSS),
   each stacked one x-aligned and one staggered (the upper copy's left end one site over the lower
   copy's right end: `R0_MXabove_stagger`, `MXbelow_R0_stagger`): zero markers each, read from the
   report database; and the kit's LVS on every one of the seven against the block-level netlist
   (below). To make them clean: the NWell keeps half its spacing rule from the left edge (MY|R0 had
   NW.b) and from the top edge (MX above: the two wells stay apart, each with its own ntap1, so the
   per-cell netlist matches; the tie now sits under the VDD rail, its Metal1 run up into it); the
   substrate tie's pSD is a band over the whole width from the bottom edge (MX below had pSD.b;
   stopping 0.17 um short of the side edges it met a staggered copy's over a 0.14 um neck, pSD.a);
   the TopMetal1 straps keep half TM1.b from the top and bottom edges (run to them, they met a
   staggered copy's over one site, TM1.a, and stood 0.48 um from a copy one site past, TM1.b); the
   loads' EXTBlock keeps half its spacing from the top edge; the supplies' cut rows keep half a cut
   space, and the TopVia1 row TopMetal1's enclosure, from the side edges.
   Every other offset is proven in `make test` (`tests/test_abut_stagger.py`, issue 28): the kit's
   DRC on 136 stacks of both cells, alone and mixed, in three runs side by side (30-43 s the
   longest here): both rails, x-aligned, one and three sites either way, each copy's end one site over and
   one site past the other's, right ends together, MY/R180 copies, two three-row arrays of both
   cells (abutted rows; rows with gaps where each free end has the next row's end one site over
   it), and the four placements of the issue's case (`tests/fixtures/c-abut-stagger`): zero
   markers. And for every offset, geometrically, on every cell of the library: near the top and
   bottom edges each layer is either a full-width band whose width and spacing rules fit in a
   site (Metal1..Metal5, the tie's pSD) or keeps half its spacing, and half of each spacing to
   another layer, from the edge. Copies with the old strap or the old pSD fail both (TM1.a, pSD.a).
   Not allowed, each limit proven by the same DRC run and stated in the datasheets: stacked, a
   copy's end exactly over the other's (a corner touch) with no cell beside them continuing either
   row (the rails and bands meet at a point: M1.a/M1.b..M5.a/M5.b, pSD.a/pSD.b on VSS; one site
   either way, or the row continued, is clean); side by side, a gap of 1 to 3 sites (the straps run
   to the side edges to join abutted copies: TM1.b; 4 sites apart is clean).
3. The kit's `run_lvs.py --run_mode=deep` against the hand-written schematic
   `cells/<NAME>/<NAME>.spice`: "Netlists match" in the log and every pair `Match` in the .lvsdb;
   then, on a match, the same run on the cell instantiated by position
   (`exitswing.signoff.lvs.run_lvs` does both for every cell of `cells/`, as the build and the tests
   call it). The cell's own LVS pairs its pins by name and never reads the order of the .SUBCKT
   line, which the block-level netlist and the Verilog view take; so a top cell `<NAME>_BYPOS`
   places the cell and labels each pin where the cell labels it, and its schematic instantiates the
   cell with the ports in the order of `cells/<NAME>/spec.toml` [pins], the substrate last. A
   .SUBCKT line in another order (two ports swapped, supplies included, or rotated) then fails the
   kit's LVS (a port mismatch), and a schematic without the declared ports cannot be instantiated
   and fails too. The abutment arrays of step 2 instantiate their copies in the same declared order.
   `tests/test_lvs_ports.py` runs the mission's two LVS damages on both cells: ports swapped or
   rotated; one device's W and L one 5 nm grid step and just past KLayout's default relative
   tolerance of 1e-6 (the kit's deck sets none for MOS) up and down, each a mismatch, and four
   copies just inside it (each side and kind once over the two cells), each a match; and every file
   of the issue's case folder (`tests/fixtures/c-lvs-ports`).
4. A KLayout XOR of Activ, GatPoly and Metal1 against every cell of the kit's sg13g2_stdcell GDS
   (read at run time): no equal cell.
5. klayout-pex 2.5D (capacitance, coupling included) -> `build/<NAME>/pex/`. Magic 8.3 is the
   cross-check (it reads 1.2-1.6x more same-layer coupling); kpex signs off because it recognises
   devices and nets with the kit's own LVS rules.
6. ngspice on the extracted netlist, in both netlist forms (below), at each corner of `spec.toml`
   (typical: mos_tt, res_typ, 1.20 V, 27 C; slow: mos_ss, res_wcs, 1.08 V, 125 C; fast: mos_ff,
   res_bcs, 1.32 V, -40 C, the kit's own fast standard-cell corner): PRBS 2^7-1 through the
   reference link at 10 Gb/s and at each rate of the maximum-rate list, and the independent
   benches, all runs sharing `--jobs` slots; then, on the sign-off form at each corner's eye rate,
   A's drives (ideal ramps and kit-cell chains, below "A's drive limit"), whose limit becomes A's
   Liberty max_transition. The gates: output sense, the stimulus eye at A, each figure against its
   independent bench, and NOT_MET.md against the sign-off form's misses.
7. The EM gate (`exitswing/signoff/em.py`, below): every conductor that carries DC current,
   measured in the signed-off GDS, against the largest simulated current of every corner and form.
8. Views: `cells/<NAME>/<NAME>.lef` (CLASS BLOCK), `<NAME>.cdl` (the block-level netlist),
   `<NAME>_measured.md` / `.json` (both forms, every corner, and the stimulus eye),
   `<NAME>_drive.json` / `.md` (a CMOS-input cell: every drive of A at every corner, the limit),
   `<NAME>_datasheet.md`, `<NAME>_em.md` (the EM gate's table); the eye diagrams stay in `build/`.
   For a cell with a CMOS pin, `<NAME>__<corner>.lib` per corner from ngspice on the sign-off
   netlist, checked by the independent benches, and `<NAME>.v` from the typical one (below,
   "Liberty views"). At the end the demo block's `demo/demo.sdc` and `demo/corners.tcl`.

A cell of kind `cml_to_cmos` (CML2CMOS_X1, `[cell] kind` in its spec) takes the receiver benches
instead in step 6 (`exitswing/rx_build.py`, `exitswing/sim/rx*.py`): the CML stimulus as the
reference link delivers it, Y into FO1 and FO4 of the kit's inv_1, bit errors, delays, duty-cycle
distortion, supply current, the smallest error-free swing and the maximum error-free rates, each
with its independent bench, and the DC tail currents for the EM gate. When both central cells are
built, step 9 runs the link of the two extracted cells at every corner (`exitswing/sim/link.py`)
and writes `cells/CML2CMOS_X1/CML2CMOS_X1_link.md`.

`python3 -m exitswing.build --update-not-met` also writes the cell's measured misses into
NOT_MET.md (a developer's step; every build and the tests still compare the file with fresh
figures, numbers included).

**Committed figures against a fresh run, in CI** (issue 25; `exitswing/freshness.py`). `make test`
extracts both cells again and runs, as `make` does, CMOS2CML_X1's benches (both netlist forms,
every corner, and A's drives), CML2CMOS_X1's receiver figure benches (both forms, every corner, the
searches for the smallest swing and the maximum rates included) and the link of the two at every
corner; then every committed figure is compared with that run: each cell's `_measured.json`
(within 1 %, times within 0.5 ps; the word closed exactly; the area against the fresh GDS's), its
`_measured.md` and `_datasheet.md` (exactly what the writers make of the committed JSON, so they
cannot drift from it), CMOS2CML_X1's `_drive.json` / `.md`, the link report
`CML2CMOS_X1_link.md` (read back row by row), the Liberty files (tests/test_liberty.py) and every
figure row of NOT_MET.md of either cell and of the link (an unlisted miss, a row now met, a number
more than 1 % off). The tests: tests/test_cell_characterise.py, tests/test_rx_characterise.py,
tests/test_a_drive.py. The handed-over case c-rx-stale (the receiver's typical bit errors 24 -> 0
in its table and datasheet, its row and the link's removed) is applied to a copy of the tree and
must fail (`test_the_stale_case_applied_to_a_copy_fails`); so must each receiver figure at every
corner on both forms, each link figure, and each of their rows removed or 2 % off, each changed
alone. Before this, only CMOS2CML_X1's figures were compared in the tests; the receiver's and the
link's only by `make`, which CI does not run.

**The receiver's independent benches in CI** (issue 32; `characterise_rx_cell(..., independent="bracket")`,
`exitswing/sim/rx_characterise.py` BRACKET). On the sign-off form (per_finger) at every corner the
fresh run has every independent bench the agreement gate needs: the DC polarity bench, the PRBS
half a period on (supply current, and its own bit-error count), the history bench (delays FO1 and
FO4, the kit inv_1 stage, duty-cycle distortion) and the worst-pattern bench at the corner's rate
and swing (error-free, the eye at Y); in place of the worst-pattern searches for the smallest
swing and the two maximum rates, the bracket: after the PRBS searches, the worst patterns just
inside and just outside [agreement] rx_search_steps (k) steps around each PRBS figure. Smallest
swing S (step d): all right at S + k d, not all right at S - (k+1) d; maximum rate R: all right at
R - k d, not all right at R + (k+1) d; S closed: not all right at the top listed swing; R 0: not all
right at the bottom listed rate; at the top or bottom of the listed values only the runs the full
search could reach (it reports nothing beyond them): at most six bracket runs a corner. The gate
(`test_receiver_gates_hold`) then judges on that form every figure `make` judges, the three
searched ones by the bracket, which decides as the full search and its gate would provided the
worst patterns are all right on one side of a single crossing (the bisection's own assumption):
tests/test_rx_bracket.py compares the two decisions on made-up results over the whole grid, and
where the patterns cross more than once the two may differ and `make` decides. Not run in CI: the
multi_finger form's history and worst-pattern benches (there CI compares only the sense, the supply
current and the bit errors), and the full worst-pattern searches (the pattern benches at every
listed point and their bisection) on both forms; `make` runs them on every build, and CI also runs
each receiver bench once on the schematic at typical (tests/test_rx_benches.py). The cost,
`characterise_rx_cell` alone on the extraction of the build's GDS, the two side by side on two
cores each (`taskset`, `jobs=2`, this machine): 1591 CPU-seconds (817 s) without those benches,
2011 CPU-seconds (1029 s) with the bracket, so about 3.5 minutes more on two cores (CI there not
rerun); with the full independent benches on both forms CI on two cores took 58 minutes (3480 s,
`taskset -c 0,1`, commit c955c16) against 36 without, too near the hour it must keep to.

## Use case 5: the rules in step with the kit

Each `rules.py` value equals the deck's (tests/test_rules.py). A copy of the cell drawn from a
rule table with one spacing shrunk by 5 nm (`exitswing.rules.drawing_with`) must fail the kit's
DRC with that rule's marker: the generator draws contact and Via1 arrays at exactly Cnt.b and
V1.b, and both copies fail with those markers (tests/test_rule_shrink.py). It nowhere draws Metal1
at M1.b (its Metal1 spacings come from the wider M1.e, which the deck does not check, or from the
devices' pitch): a table with M1.b shrunk draws the very same cell, and the test says so; Metal1
under its rule is caught on a damaged copy instead. The floorplan's remaining dimensions are named
constants in `cells/CMOS2CML_X1/layout.py`, each with why.

## Using the cell in a block

**Netlist.** `cells/CMOS2CML_X1/CMOS2CML_X1.cdl` is the block-level netlist: the hand-written
schematic with the substrate brought out as its last port (`exitswing/cdl.py`). The cell's ptap1
ties make its substrate a net of its own in the kit's LVS; in a block that net is everyone's
substrate, so a block instantiates the cell as
`X1 <A> <VBN> <OUTP> <OUTN> <VDD> <VSS> <substrate> CMOS2CML_X1`. Beside kit standard cells the
substrate is their VSS: a kit cell's plain P+ tap under its VSS rail joins the substrate to VSS in
the kit's LVS, so the block ties the last port to VSS. `tests/test_block_lvs.py` proves it with
the kit's `run_lvs.py` on a block the test draws (`exitswing/signoff/block.py`): a kit
`sg13g2_inv_4` left of the cell with a halo, rails joined on Metal1, its output wired to A at the
position the cell's LEF gives: match; the wire into A cut, the inverter wired to VBN instead, and
the schematic's substrate on a net of its own each fail, with the .lvsdb naming the net. The
abutment placements are checked the same way: copies on one substrate.

**Power pins.** VDD and VSS are the template's Metal1 rails (SHAPE ABUTMENT) and a TopMetal1 strap
each, from side edge to side edge: VSS in the bottom half (y 0.82-2.96), VDD in the top half
(4.60-6.74), split by TopMetal1's 1.64 um space and half that from the top and bottom edges, so
that copies stacked in the rows above and below keep TM1.b from them at any site offset (run to
the edges, they met a staggered copy's over one site, under TM1.a; issue 28). TopMetal1 because it
is the one layer on which a strap inside half of the 7.56 um height carries the cell's whole
current from a single feed point: 15 mA/um, 32 mA for the 2.14 um strap, against 10.1 mA at fast;
Metal4/Metal5 (2 mA/um) would need 5 um of height for VSS alone. A via stack joins each strap to
its rail along the full width (`exitswing.blocks.power_bands`: one row of Via1..Via4 on the rail's
band, Metal2..Metal4 over it, Metal5 widened to 1.76 um from the edge to hold one row of TopVia1
inside the strap with TopMetal1's enclosure; a Metal4 widened with it added 2 fF to OUTP and OUTN
in kpex), so every strap that meets a rail finds a cut within one cut pitch and the rails carry
no current along the cell; the loads' top contact rows run straight into the VDD rail over their
whole width.

How a block powers it (tried in the kit platform's OpenROAD flow with a PRBS7 of kit cells driving
A, on the straps as they were before issue 28, from the edges to 2.96 um; not part of `make` and
not tried again since): the platform's own PDN cuts its vertical TopMetal1 stripes about 3 um
short of the macro and leaves it unpowered (PSM-0069 at the end, the router reports nothing). A
pair of TopMetal2 stripes laid over the macro's two TopMetal1 straps and run across the core, plus
`define_pdn_grid -macro -cells CMOS2CML_X1 -grid_over_boundary` and
`add_pdn_connect -layers {TopMetal1 TopMetal2}`, gave 45 TopVia2 cuts on each strap, PSM "all
shapes connected", zero router violations and zero markers of the kit's DRC (without density) on
the merged GDS. A macro grid with TopMetal2 stripes of its own stayed inside the macro and never
reached the core grid.

**Obstructions.** OBS is solid over the analog area (from the first rppd load to the last, full
height: the loads, the pair and the tail) on Metal1..Metal3, the highest signal-pin layer, so that
a router cannot pass over the pair or the loads; it leaves the pins with their spacing and a
corridor over each signal pin of the layer below. Above Metal3 only drawn metal is obstruction
(the supplies' bands). `check_lef` proves it: the analog area is covered but for pins and
corridors, and every signal pin keeps room for a via from the layer above together with its
landing pad and that layer's spacing to the OBS (a router's access point, not just room for a
cut; `tests/test_lef.py` puts the OBS at that limit and 5 nm past it). OUTP and OUTN are pins on
their template Metal2 track and on the inner 2.4 um of their Metal3 output bus: the line's DC
current (4 mA at fast) cannot pass through a single Metal2 track (0.6 mA), so a block lands its
output wire on the Metal3 pin (20 Via3 cuts from Metal4 fit, 8 mA). Before the Metal3 pins the
router found no access point to OUTP (DRT-0073): the bus's Metal3 over the pin track was OBS.

### Liberty views

Each cell with a CMOS pin has `cells/<CELL>/<CELL>__<corner>.lib` for typical, slow and fast, library
`<CELL>__<corner>`: OpenROAD takes one Liberty per corner, and the double underscore keeps the corner
apart from the cell's name. They are written by `make` from ngspice runs on the sign-off form of the
cell's extracted netlist (`exitswing/sim/lib_char.py` characterises, `exitswing/liberty.py` writes
and reads), laid out as the kit's `sg13g2_stdcell` Liberty (ns, pF, delays at 50 %, transitions
20-80 % of VDD, `lu_table_template` / `power_lut_template`) with the power pins of its `sg13g2_sram`
Liberty (`voltage_map`, `pg_pin` VDD and VSS, `related_power_pin` / `related_ground_pin`). The
header gives the corner's voltage, temperature and the model sections; each cell has its area,
`dont_use` and `dont_touch` (placed by hand, never picked by synthesis), leakage per input state
and pin capacitances (rise, fall, mean).

| | CML2CMOS_X1 | CMOS2CML_X1 |
|---|---|---|
| arcs | Y from INP (positive_unate) and from INN (negative_unate), the same tables | OUTP from A (positive_unate), OUTN from A (negative_unate, OUTP's rise and fall swapped) |
| index_1 | INP/INN transition: 10-90 % of V(INP) - V(INN): 10, 25, 50, 80, 120 ps | A's 20-80 % transition: 10, 20, 40, 80, 160 ps |
| index_2 | Y's load: 1, 3, 8, 20, 50, 120 fF | none: the reference link is the load |
| stimulus | ideal ramps on both legs, each between VDD and VDD - swing/2 at the corner's `[rx]` swing | an ideal ramp on A, VBN from the bench mirror |
| delay | the differential's zero crossing to Y at VDD/2 | A at VDD/2 to the zero crossing of V(OUTP) - V(OUTN) |
| tables | cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power (5 x 6) | the same (5) |
| limits | INP/INN max_transition: the largest index (the range the tables cover; the line drives these pins, no timed CMOS net, and the receiver's figures are stated for the link's own edges, not up to this limit); Y max_transition 0.5 UI at the corner's rate, max_capacitance where Y's slower edge reaches it (9.9 / 7.7 / 20.9 fF) | A max_transition: the drive limit, the largest A transition under which the RX eye meets its targets (below, "A's drive limit"): 0.015 / 0.01 / 0.05 ns at typical / slow / fast; at slow no drive tried meets them, and the file carries the smallest index (a NOT_MET.md row) |
| leakage | the whole static power with the bias on: 2.34 / 1.99 mW at typical | the VDD pin's static power: 4.54 mW at typical |

Internal power (pJ per transition) is the energy the VDD pin draws from the ramp's start to 1 ns
after its end, less the static power of the states before and after the input's 50 % point, and on
Y's rise less C x VDD^2 (the share a timer adds as switching power). It sits on one arc of each
differential event (INP -> Y, A -> OUTP) so that a timer toggling both legs counts it once. It can be
negative (CMOS2CML_X1's fall at slow: -0.014 pJ), where an edge saves static current.

**Checks** (`tests/test_liberty.py`, and the build's gate on every file it writes):
- Regeneration: the characteriser again on a fresh extraction gives every committed figure within
  1 % (times within 0.5 ps when that is larger; indices, senses and states exactly)
  (`exitswing.lib_build.regeneration_problems`).
- Independent benches (`exitswing/sim/lib_independent.py`, none of the characteriser's code: PULSE
  sources, ngspice's own `meas`, the operating point for leakage, each input through 1 kohm for its
  capacitance), per cell and corner: every table at an index point (`[liberty] check_point`) within
  1 % or 0.1 ps (energies 2 %); the timing sense from which way each output pin itself moved; pin
  capacitances and leakage within 1 %; the slower Y transition at `max_capacitance` within 2 % of
  `max_transition`; a CML input's `max_transition` the largest index it bounds, A's within the
  index and equal to the drive report's limit (`exitswing.lib_build.drive_problems`: every drive at
  or under it meets the eye targets, the one past it does not); and the mission's
  re-simulated arc off the index points (35 ps and 12 fF, 30 ps for A) within 5 % or 2 ps of the
  table interpolated as OpenSTA does. Worst seen: 0.001 ps at the index point, 0.7 ps (0.5 %)
  re-simulated, capacitances 0.3 %, energies 0.2 %. `cells/<CELL>/<CELL>_liberty.md` lists every
  comparison at every corner.
- Damaged copies, each caught: a cell_rise table halved (the regeneration check, the check point
  and the re-simulated arc); cell_rise/cell_fall and the transitions swapped (the check point);
  timing_sense flipped (the sense bench); Y's max_transition replaced by the least of its transition
  tables and an input's by the least of its index (the limit checks); Y's max_capacitance by the
  least of its index (the limit bench planned from that file); and each comparison with the value
  just inside and just past its tolerance on each side.

### Demo timing set-up (SDC and corners)

`python3 -m exitswing.timing_setup` writes the demo block's `demo/demo.sdc` and `demo/corners.tcl`
from `spec.toml` `[demo]`, which says why each value is what it is. The SDC: `core_clock` on `clk`
at 1.25 ns (the kit-cell PRBS7 needs 0.40-0.48 ns at typical and 1.95x that at slow, 0.98 ns with
the late derate), input and output delays of 20 % of the period, `sg13g2_buf_2` driving every
input but the clock, 100 fF on the outputs (the line's TX-end capacitor, `[link] c_tx_fF`),
derates 0.95 / 1.05, and limits of 0.25 ns, 35 fF and a fanout of 8. `corners.tcl` defines the
three `[corners]`, reads each one's kit standard-cell Liberty and every `cells/*/*__<corner>.lib`
present when it is written (regenerate when one lands), and holds a proc `demo_corner_rc` that
OpenROAD calls after `link_design` (set_layer_rc / set_wire_rc need a linked design and are not
OpenSTA's). Wire RC is never typed: typical takes the ORFS platform's `setRC.tcl`
(`$FLOW_HOME/platforms/ihp-sg13g2/`) as it stands; slow takes the max-RC set and fast the min-RC
set, each layer scaled by max / target or min / target of the kit's process spec figure
(`SG13G2_os_process_spec.pdf`: metal and via resistances; the area capacitance to the layer below,
the spec gives no fringe or coupling); the process spread only, no temperature coefficient.
`tests/test_demo_sdc.py` reads both files back with parsers of its own and compares every value
with the spec, `setRC.tcl` and the PDF; checks that the committed files equal a regeneration; runs
OpenSTA on a small block of kit cells (each corner live, slow slower than fast, the derates
applied) and OpenROAD (every corner's RC taken exactly); and damages copies (the period 1 % off,
the derates swapped, max_transition 1 % off, slow paired with the min-RC set, one layer's RC 1 %
off, and values just past the compare's tolerance), each of which must fail.

### OpenSTA

`exitswing/signoff/sta.py` runs OpenSTA 3.1 (`sta -no_init -exit bench.tcl`) per cell and corner
in a run folder of its own: the kit's `sg13g2_stdcell` Liberty of that corner (`spec.toml`
`[demo.corners]`) and our `cells/<CELL>/<CELL>__<corner>.lib`, a small netlist of kit cells around
the cell (CML2CMOS_X1: ports `inp`/`inn` -> INP/INN, Y into the D of an `sg13g2_dfrbpq_1` on
`clk`; CMOS2CML_X1: an `sg13g2_dfrbpq_1` -> `sg13g2_buf_4` -> A, OUTP/OUTN to ports, VBN on a
port), and an SDC (clock, IO delays, `set_input_transition` on every input, 35 ps on INP/INN
between two index points, `set_load` on the outputs). For each arc and output edge it runs
`report_checks -unconstrained -through dut/<in> -rise_through|-fall_through dut/<out> -fields
{slew cap input_pins} -digits 6`. The verdict is read from the text, never from the exit code (sta
exits 0 after an error): any `Warning`/`Error` line, a script that stops before its last marker,
`No paths found.`, an unconstrained path or a path that misses the arc's pins or edge fails. From
each path it keeps the points: the slew at our cell's input pin, the load at its output pin and
the arc's incremental delay, which must equal `exitswing.liberty.lookup` of the committed table
at that slew and load within what the printed digits allow (half a digit on the delay, plus the
table's change over half a digit of slew and load, plus float32 rounding: about 1-3e-6 ns).
`tests/test_sta.py` runs all six files; damaged copies must fail: the output pin renamed (`Z`),
the arc's timing group removed (the pin is untimed, "No paths found."), the cell_rise entry that
weighs most doubled (sta is silent, the compare fails on that path only), the SDC without its
clock, and the bound and the table's ends moved just past, each side.

### Verilog models

`python3 -m exitswing.verilog` writes `cells/<CELL>/<CELL>.v` for every cell with a typical Liberty:
a behavioural model (`timescale 1ns/1ps`, `celldefine`) with a specify block. The behaviour comes
from the Liberty's arcs: CML2CMOS_X1's Y follows INP while INP and INN are opposite levels and is X
when they are equal or either is X or Z; CMOS2CML_X1 is `buf (OUTP, A)` and `not (OUTN, A)`; VBN,
the tail's analog bias, is an input that affects nothing. The ports are the schematic's signal
pins in its order, as the kit's standard-cell models (no power pins); VDD and VSS follow as inout
only under `` `ifdef USE_POWER_PINS``. Each path, `(INP +=> Y)`, `(INN -=> Y)`, `(A +=> OUTP)`,
`(A -=> OUTN)`, = (rise, fall) is the arc's cell_rise and cell_fall in
`cells/<CELL>/<CELL>__typical.lib` at `spec.toml` `[liberty] verilog_point` (transition index into
index_1, load index into index_2; CMOS2CML_X1's one-dimensional tables take the transition only),
written with the Liberty's 6 significant digits, so the text is the Liberty's value; simulators
round it to 1 ps, and apply it only with specify on (`iverilog -gspecify`). `tests/test_verilog.py`
checks that each committed model equals a regeneration, that its specify paths (read back by a
parser of its own) equal the Liberty's arcs, senses and delays exactly, and that copies with one
delay +1 %, one -1 %, one last digit off or one sense swapped fail; Icarus Verilog 13
(`-g2012 -gspecify`, with and without `USE_POWER_PINS`) compiles each model with a bench the test
writes, connected by position in the schematic's port order, which prints PASS/FAIL per check
(the levels, X for equal or X/Z legs, VBN changing nothing, and each output's arrival in whole ps
after the step equal to its delay; the shorter one when both legs switch at once, as simulators
take it); the bench must fail on a copy with the sense swapped and on one with every delay 1 ps
longer.

## Electromigration: the EM gate

`exitswing/signoff/em.py` reads the process spec's limits (SG13G2_os_process_spec.pdf, 2.15,
11 years at 105 C: Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2-5 0.6 mA up to 0.3 um
and 2 mA/um above, TopMetal1 15 mA/um, 0.3 mA a contact, 0.4 mA a Via1-4 cut, 1.4 mA a TopVia1;
rppd 1.2 mA/um of width from 2.8; metal sheet resistances from 2.12) with pypdf from the kit's
PDF, never typed. The cell's generator says where each DC current flows (`<NAME>_em.json` beside
the GDS: a window, the layers or cut layer, the direction, and the current as a sum of measured
figures); the gate measures the drawn geometry in the GDS: for a metal element, every
cross-section across the flow between all shape edges, each piece's share of the current by its
conductance (the piece checked at its lowest sheet resistance, the others at their highest), for a
strap fed at several points the running sum of its injections (cut groups or a point, split evenly
over the cuts found); for a cut element, the cuts in the window. Each element takes the corner and
netlist form where its demand is largest. Elements of CMOS2CML_X1 (`cells/CMOS2CML_X1/CMOS2CML_X1_em.md`
lists each group's tightest element, current and limit):

- the two TopMetal1 straps (the net's whole current from one end), the via stacks over the tail,
  the pre-driver and each load (every cut row, Via1..TopVia1), the VSS rail over the tail (one tail
  column's current: each source strap lands within a cut pitch of a Via1);
- each load: the rppd body, both contact rows, the top row's Metal1 into the rail, the bottom
  row's Via1 and Via2 rows;
- every source/drain column of the tail and of each pair half (2/50 of the tail current, the pair
  with its whole tail current on one side: an output held): contacts, the Metal1 strap, the Via1s;
- the TAIL strap along the cell with either half conducting (the half's source vias feed it, the
  tail's drain vias take the current off), and each output bus (Metal2 + Metal3) with the load's
  current at one end, the line's at the Metal2 pin track or either end of the Metal3 pin, the
  drains taking the tail current.

Currents: the tail's DC current, the conducting load's DC current (`load_current_mA`, A held), and
the pre-driver's mean supply current at 10 Gb/s. To pass, the output stage was redrawn for its
current: 50 fingers of 1.6 um per pair side and in the tail (a column carries 0.33 mA at fast,
under the 0.36 mA of a minimum Metal1 strap; 40 fingers carried 0.42), the TAIL node and the
output buses on Metal2/Metal3 straps instead of a 0.7 um Metal1 bus (which carried 4.4 mA along
the cell), the loads standing upright under the VDD rail, the pair's gates rising on Metal1 to
their tracks, and VBN's contact moved left of the first load. The tightest elements at fast: the
tail and pair columns' Metal1 (0.33 of 0.36 mA), the loads' contact rows (4.28 of 4.80 mA),
their Via1/Via2/Via3/Via4 rows (4.28 of 5.2 mA). The tests build twins just past the limits on the
real cell: the TAIL strap narrowed to the width its current needs passes and one grid step
narrower fails; a load's Via1 row cut to the cuts its current needs passes and one cut fewer
fails (`tests/test_em.py`, with a strap case of known answers in `tests/cases/em/`). The
pre-driver's own source and drain straps (switching currents of about 0.1 mA a column) are not
elements.

## Status (CMOS2CML_X1, post-layout, klayout-pex, sign-off form per_finger)

Measured by `python3 -m exitswing.build --jobs 8 --update-not-met` (what `make` runs, plus the
NOT_MET.md rows) on this machine (8 cores), on the tree of commit c955c16 (issues 25-28: the straps
and tie of issue 28 moved the figures by under 0.5 %); every figure in
`cells/CMOS2CML_X1/CMOS2CML_X1_measured.md`, checked against a fresh run by `make test`.

| figure | typical (tt, 1.20 V, 27 C) | slow (ss, res_wcs, 1.08 V, 125 C) | fast (ff, res_bcs, 1.32 V, -40 C) |
|---|---:|---:|---:|
| settled RX swing, 10 Gb/s PRBS7 (mVppd) | 380 | 312 | 401 |
| DC swing, A held (mVppd) | 379 | 311 | 400 |
| RX eye at 10 Gb/s, height x opening at 0 mV | 242 mV x 62 ps | closed | 398 mV x 93 ps |
| RX eye at 8 Gb/s | 373 mV x 108 ps | closed | 400 mV x 120 ps |
| maximum rate, eye >= 150 mV, bisected (Gb/s) | 10.5 | 6 | 16 |
| skew AP - AN at the pair's gates, rise / fall (ps) | -50.2 / -38.8 | -78.1 / -58.8 | -33.4 / -27.6 |
| A input capacitance / kit inv_4 on the same bench (fF) | 43.2 / 12.7 | 41.3 / 11.9 | 45.4 / 13.5 |
| delay A -> TX rise / fall (ps) | 127.7 / 133.6 | 198.3 / 207.1 | 87.6 / 89.8 |
| kit sg13g2_inv_1 stage, same bench (ps) | 25.2 | 39.9 | 16.7 |
| tail current, DC (mA) | 7.57 | 6.02 | 8.28 |
| conducting load's current, DC (mA) | 3.79 | 2.91 | 4.28 |
| power pre-driver / output stage (mW) | 1.67 / 7.65 | 0.88 / 5.37 | 2.38 / 10.01 |
| energy per bit at 10 Gb/s (pJ) | 0.93 | 0.62 | 1.24 |
| multi_finger form: eye at 10 Gb/s / max rate | 363 mV x 85 ps / 12.5 | closed / 7.5 | 399 mV x 96 ps / 16 |

Area 88.80 x 7.56 um = 671 um2 (533 before the output stage was redrawn for its current, issue 7).
Bench bias 225 uA into the ratio-40 mirror: the least that kept the settled swing over 300 mVppd
at slow with some 6 % to spare (250 uA gave 335 at slow, but 449 at fast and 1.01 pJ/bit at
typical). NOT_MET.md lists what this cell still misses, on both netlist forms: the skew at the
pair's gates (its two chains have two and three inverters), A's input capacitance (about three
inv_4 inputs), and the slow corner's 8 Gb/s eye. Against the 40-finger cell the EM redraw cost
about 15 mV of typical eye height (257 -> 242 mV at 10 Gb/s, opening 65 -> 62 ps) and 0.5 Gb/s
of slow maximum rate (6.5 -> 6): the wider pair and its Metal2/Metal3 buses load the outputs and
the pre-driver a little more.

The build at commit c955c16 (`python3 -m exitswing.build --jobs 8 --update-not-met`, 8 cores) took
about 11.5 minutes for both cells and the link: CMOS2CML_X1 192 s (GDS 0.6 s; cell DRC 12 s, the
seven abutment DRCs and LVS runs 13 s side by side with kpex 35 s, LVS by name and by position 7 s;
129 s of ngspice wall time for both forms at three corners, the maximum-rate bisection and A's 51
drive runs included, `--jobs 8`), CML2CMOS_X1 401 s (kpex 24 s; 337 s of ngspice wall time, 2489
CPU-seconds: the receiver benches, the searches for the smallest swing and the maximum rates on
the PRBS and on the worst patterns, the EM currents), the link 81 s.

## CML2CMOS_X1 (issue 8): the receiver, post-layout, klayout-pex, sign-off form per_finger

**Circuit** (`cells/CML2CMOS_X1/CML2CMOS_X1.spice`, from two schematic studies): an rppd reference
(2.6 kohm) into a diode-connected NMOS whose gate VBN biases every tail (no bias pin: the cell
biases itself); pre-amp 1 (NMOS pair 10 um, rppd loads of about 0.95 kohm, tail 5 x the
reference) and pre-amp 2 (pair 6 um, about 1.15 kohm, tail 6 x): the common mode comes down from
VDD - 40..75 mV to where the next pair works; a self-biased amplifier (NMOS pair 8 um, a PMOS
current mirror load 12 um, tail 12 x the reference's width, in triode, about 0.85 mA at typical)
turns the difference into one node OB swinging nearly rail to rail; one inverter (2 um / 2 um)
drives Y, which follows INP. A first study (a 5T amplifier at 100-150 uA) was slew-limited at 220
ps; a limiting CML stage into cross-coupled inverters latched or left Y stuck; the amplifier run at
about 0.8 mA is what worked.

**Layout** (`cells/CML2CMOS_X1/layout.py`, 89.28 x 7.56 um = 675 um2, beside CMOS2CML_X1's 671 um2):
the INP/INN pins on adjacent Metal2 tracks at the left edge, rising to Metal3 tracks 15/16; the
reference (rppd lying under the input tracks, the diode below); three stages of the CML stage
block (`exitswing/cml.py`, CMOS2CML_X1's output stage is one): the pre-amps with thin output
buses (one Metal2 strip over the drains' vias, a column up or down to the load: the least
capacitance, their currents are fractions of a mA), upright rppd loads 0.98 um wide (three
contacts a row, for a tail held on one side), the tail's bias contact in the gap by the pair so
the loads reach down the cell; the amplifier with PMOS mirror loads (block option `pmos_load`,
the mirror line on Metal3 track 5) in an NWell each (an NWell across the pair would short the
ntap's Metal1 to the gate riser under track 16), its output OB on Metal3 track 7 to the inverter;
each stage's outputs rise to the next stage's input tracks (`cml.output_risers`). VBN runs on the
template's mid-height Metal3 track from the reference to the last tail, inside the cell's edges
(its own, not shared by abutment: `check_template(..., vbn_is_pin=False)`). VDD/VSS on Metal1
rails and TopMetal1 straps with full-width via stacks, as CMOS2CML_X1. Every sign-off step: kit DRC
0 on the cell and on all five abutments, LVS match on the cell and all five, XOR no kit cell,
kpex extraction, LEF (CLASS BLOCK, OBS over the analog area), the block-level netlist, the EM
gate (`cells/CML2CMOS_X1/CML2CMOS_X1_em.md`: each stage held to its own DC tail current, measured
on the extracted netlist with its loads on supplies of their own, `exitswing/sim/rx_em.py`;
tightest: the amplifier's output strip, 1.27 of 1.40 mA at fast).

**Figures** (every one in `cells/CML2CMOS_X1/CML2CMOS_X1_measured.md`, from the same run at commit
c955c16; targets in spec.toml [rx]):

| figure | typical (10 Gb/s, 150 mVppd) | slow (8 Gb/s, 300 mVppd) | fast (10 Gb/s, 150 mVppd) |
|---|---:|---:|---:|
| polarity (Y follows INP, PRBS and DC) | right | right | right |
| PRBS7 bit errors at the corner's rate and swing | 24 | 16 | 0 |
| smallest error-free swing at that rate (mVppd) | 165 | 315 | 75 |
| maximum error-free rate from 150 / 300 mVppd (Gb/s) | 9.5 / 11.5 | 6 / 7.5 | 12 / 14 |
| delay rise / fall, FO1 (ps) | 158.1 / 150.6 | 191.6 / 188.0 | 124.9 / 114.2 |
| delay rise / fall, FO4 (ps) | 180.0 / 165.2 | 221.8 / 207.4 | 139.6 / 124.1 |
| kit sg13g2_inv_1 stage, FO1 / FO4, rise (ps) | 24.5 / 72.5 | 38.8 / 113.0 | 16.2 / 49.3 |
| duty-cycle distortion (UI) | -0.075 | -0.028 | -0.107 |
| supply current (mA) | 1.89 | 1.24 | 2.70 |
| eye at Y, height x width | closed | closed | 0.998 VDD x 78 ps |
| multi_finger form: bit errors / smallest swing / delay FO1 rise | 0 / 110 / 137 ps | 0 / 205 / 166 ps | 0 / 45 / 108 ps |

Before extraction the same circuit met every error-free target (typical 10 Gb/s from 102 mVppd,
slow 8 Gb/s from 196, 124 ps at typical FO1, with 10 fF per node); after extraction the sign-off
form misses typical (24 errors, 165 mVppd needed) and slow (16 errors, 315 needed), and the fast
corner's duty-cycle distortion (0.107 UI against 0.1); the multi_finger form is error-free at every
corner. The first layout (wide Metal2+Metal3 buses on every stage, tails of 0.5 um fingers that
spread the stages, OB on the track beside the amplifier's input) read 38 and 40 errors and 190 ps:
the thin buses, short stages and OB's own track took back half of it. What is left is the gate
fringe of the per-finger devices and the wiring of the two pre-amps (20-25 fF a node against the
study's 10): a re-tune with the extracted netlist in the loop is the next step. Every miss is a
row of NOT_MET.md.

**The link** (`cells/CML2CMOS_X1/CML2CMOS_X1_link.md`, `exitswing/sim/link.py`, the same run): PRBS7 through the
kit inverters, the extracted CMOS2CML_X1, the reference line (100 fF, 50 ohm 1 ns, 100 fF, 50 ohm
to VDD), the extracted CML2CMOS_X1, Y into an inv_1; received bits against the sent ones after the
measured latency:

| | typical | slow | fast |
|---|---:|---:|---:|
| bit errors at the corner's rate (10 / 8 / 10 Gb/s) | 38 | 42 | 0 |
| maximum error-free rate (Gb/s) | 8.5 | 5.5 | 12 |
| eye at the RX input | 238 mV x 62 ps | closed | 396 mV x 93 ps |
| eye at Y | closed | closed | 0.9995 VDD x 82 ps |

**Damaged copies** (tests/test_cml2cmos_signoff.py, tests/test_cml2cmos.py, tests/test_rx_gates.py):
INP and INN swapped: LVS fails, and the polarity gate fails on a netlist simulated with them
swapped (PRBS correlation and DC, most bits wrong); the only Via1 of Y's drain (the inverter's
one drain column) removed: LVS fails; an inner node cut (OB's Metal3 track): LVS fails; the
swing, delay and error-count gates each with a case just past the limit on each side
(tests/test_rx_gates.py); a load row one via short of its current fails the EM gate.

## The pre-driver redesign (issue 6): what was tried, and why the cell is unchanged

A phase splitter was built and signed off (kit DRC clean, LVS match) from the shared stage-row
blocks in `exitswing/blocks.py` (inverters, an always-on transmission gate, inverters with their
own PMOS fingers): a common taper PRE1..PRE5 from A, then an inverter on the true path and a
transmission gate (5 NMOS : 2 PMOS fingers) on the complement path, then the same four stages on
each to the pair's gates. After extraction (per_finger) it did what it is for: skew 4 / 4 ps at
typical, 12 / 10 ps at slow, 3 / 5 ps at fast (targets 10, 12.5, 10), and A at 9.6 fF, under the
inv_4's 12.7 fF on the same bench. But the ten stages that an inv_4-sized A needs to reach two
140 fF pair gates lose one-UI pulses: the 10 Gb/s eye closed at typical (8 Gb/s at best) and slow
reached only 5 Gb/s, where today's two- and three-inverter chains give 257 mV x 65 ps at typical
10 Gb/s and 6.5 Gb/s at slow. Splitting at A with three stages each side (A about 51 fF) gave
158 mV x 32 ps at typical with 10-17 ps of skew. A schematic study (with estimated wiring) found
no inverter pre-driver that meets the 10 Gb/s typical eye, 8 Gb/s at slow, A <= an inv_4 input
and 1.0 pJ/bit together, and two post-layout searches (24 candidates, `exitswing/blocks.py` rows
drawn and extracted) confirmed it: split at A, the best reached 250 mV x 57 ps at typical with A at
80-119 fF and 19.5 ps of skew at slow; with a short common taper (A about 25 fF) the best that met
every skew target reached 161 mV x 44 ps at typical; slow 8 Gb/s stayed closed in every candidate
(about 6 Gb/s). A decision is asked for in issue 6: relax A (about one inv_8 input) and the
typical opening, or the skew target, or allow a CML pre-driver (about 2 pJ/bit). So the cell keeps the pre-driver that works best at the spec rate and its misses are
rows of NOT_MET.md; the blocks, the targets and the gates are in place for the redesign.
`tests/cases/sim/phase_splitter.spice` keeps the splitter as a test case: it passes the skew gate
at every corner, and its twin with one more inverting stage on the complement path fails it
(`tests/test_skew_twin.py`).

## Netlist forms: why kpex's one device per finger signs off

klayout-pex writes one `sg13_lv_nmos`/`pmos` per drawn finger (ng=1, w = the finger's width, the
finger's own as/ad/ps/pd). The other form merges the fingers of a transistor into the
multi-finger device the kit's model card describes (w summed, ng = fingers, as/ad/ps/pd summed,
as `sg13g2_moslv_mod.lib` asks of an extractor: "if as is given externally, no adjustment for ng
is done -> must be done in the extractor"). They are not the same circuit:
`sg13g2_moslv_parm.lib` gives the outer gate fringe capacitance as `cfrw = 2e-16/ng`, and PSP
multiplies a finger's value by nf = ng, so an ng=40 device carries the outer fringe of one
finger's width where the 40 drawn fingers have 80 gate edges facing their diffusion. One pair
half of the 40-finger pair of issue 5 was about 101 fF of gate as 40 ng=1 fingers and about 70 fF as one ng=40 device. (Until this
issue the figures came from the ng merge, described as "exact for capacitance-only extraction":
it is exact in wiring capacitance, not in the model's gate capacitance.)

The sign-off form is **per_finger**, kpex's netlist as written:
- each finger is exactly the device the card describes for ng=1, with the diffusion areas the
  extractor measured for it, and the whole gate fringe of the drawn layout is counted;
- the kit's own LVS extraction (`run_lvs.py`) combines parallel fingers into one device of the
  summed W with no ng (so ng=1): it too keeps the full fringe, i.e. it sides with per_finger,
  not with the ng=N merge;
- it is the slower form (more gate capacitance): its figures are the conservative ones.

It is simulated with identical parallel fingers (same nets, w, l) folded into one instance of
m = count with the mean diffusion area and perimeter: PSP evaluates one finger and multiplies by
m, and JUNCAP's charges and currents are linear in area and perimeter, so this is the same
circuit. A test compares both on the extracted netlist (equal to 1e-6 of full scale; a whole
10 Gb/s PRBS run agreed to 10 nV), and the fold runs about 10x faster (28 s against 271 s for one
10 Gb/s run). Every figure is measured on both forms; the datasheet shows the headline figures
side by side with the difference. `tests/test_netlist_forms.py` proves that both forms keep each
transistor's total W, L, finger count, terminals and diffusion areas and perimeters, and change
nothing else.

## What each figure means (one name, one meaning)

Defined once beside their code (`exitswing/sim/measure.py`, `exitswing/sim/independent.py`):
- `settled_swing_mVppd`: RX differential level of ones minus zeros at the eye centre, over bits
  with at least three equal bits before them and an equal bit after (at slow the RX edge takes
  more than half a UI, so a bit followed by a change is on its way at its centre: 306 against
  a DC swing of 335 mVppd without that condition, at 250 uA); `dc_swing_mVppd`: the RX differential level
  with A held high minus held low (DC bench).
- `eye_height_mV`: at the best phase, min of ones minus max of zeros; the word `closed` when
  not positive. `eye_width_ps`: the widest opening at a 0 mV slicer; `closed` when none.
  `eye_height_<rate>_mV`, `eye_width_<rate>_ps`: the same at each rate of the list;
  `max_rate_Gbps`: the highest rate up to which the eye height is at least 150 mV, bisected to
  0.5 Gb/s between the last passing and the first failing listed rate (each probe rate a PRBS
  run of its own, its stimulus eye checked too).
- `tail_current_mA`: the tail device's DC current (what the loads and terminations deliver, DC
  bench).
- `load_current_mA`: the larger of the two rppd loads' DC currents, what an EM check of a load
  and its contacts must carry: the loads' own supply (`VDDLOAD`, below) with A held low and held
  high, the larger. With A held one side of the pair is off and its load carries only leakage
  (under 0.2 nA), so the supply's current is the conducting load's (DC bench).
- `predriver_current_mA`, `output_stage_current_mA`: the mean over whole PRBS periods of the
  pre-driver's supply (the DUT's VDD pin) and of the loads' plus the terminations' supplies. The
  bench feeds them separately through a bench-only copy of the netlist whose rppd loads hang on a
  port `VDDLOAD` of their own (`exitswing/sim/forms.py: split_load_supply`). Powers are VDD times
  these; `energy_per_bit_pJ` = total power / rate.
- `delay_A_to_TX_rise_ps` / `_fall_ps`: A at 50 % to the TX differential zero crossing, over
  PRBS edges with at least three equal bits on each side (rise = A rising); `inv1_delay_*`: one
  stage of a chain of the kit's sg13g2_inv_1 (FO1) in the same bench, for comparison.
- `skew_rise_ps` / `_fall_ps`: at the pair's gates (the nets AP and AN, named by labels in the
  layout so that the extraction keeps them; `[probes]` in the cell's spec), over the same settled
  edges: AP's VDD/2 crossing minus AN's (rise = A rising; positive: AP late).
- `a_capacitance_fF`: the charge an ideal ramp delivers into A over a full transition divided by
  VDD, the mean of rise and fall (gate and Miller charge, as a Liberty input capacitance is a
  mean of rise and fall). `ref_input_capacitance_fF`: the kit's sg13g2_inv_4 (FO4 of inv_4) on
  the same bench, the same way: 12.7 fF at typical, where the kit's typical Liberty says 11.2 fF
  (measured otherwise); the target holds A to the inv_4 input as this bench reads it, at each
  corner.

## Targets

`spec.toml [swing]` and `[targets]`, at typical, slow and fast, on both netlist forms; every miss
is a row of NOT_MET.md with its measured value (the tests derive the rows and compare the
numbers): settled swing 300-450 mVppd; eye height >= 150 mV and opening at 0 mV >= 0.6 UI at
10 Gb/s (typical, fast) and 8 Gb/s (slow); maximum rate at least that rate; skew at the pair's
gates <= 0.1 UI at that rate, rising and falling; A's input capacitance <= a kit inv_4 input on the
same bench; energy per bit <= 1.0 pJ at typical.

## The bench proves its stimulus

A is driven from the ideal PRBS source through two kit `sg13g2_inv_16` (A is about one inv_8
input, 22 fF: the last stage runs at a fanout of about 0.5, the first is driven by the ideal
source). The eye at A (best phase, min of ones minus max of zeros) must reach 0.8 x VDD at every
corner and every rate simulated, else the run is a bench failure, not a cell figure. Measured on
the sign-off form at 10 Gb/s: 0.995 / 0.976 / 0.997 x VDD at typical / slow / fast; at 16 Gb/s,
the top of the list: 0.972 / 0.947 / 0.993. The old inv_2 -> inv_8 stimulus brought isolated
bits to 54 % of VDD at slow, and inv_8 -> inv_8 fell to 0.74 x VDD at slow 16 Gb/s. The list stops
at 16 Gb/s: at 20 Gb/s even inv_16 -> inv_16 leaves only 0.82 x VDD at slow, too near the limit.

### A's drive limit: the Liberty's max_transition against the eye (issue 27)

The figures above hold for the bench's drive at A (inv_16 -> inv_16 from a 20 ps source: A's
20-80 % time 14.4 ps at typical). Until issue 27 the Liberty let A switch at up to 160 ps, the top
of its index; at 40 ps the typical eye was already under its targets, and a kit buf_4 driving A
(timing-clean in OpenSTA) closed it. The shape of the drive counts, not only its 20-80 % time: an
ideal 40 ps ramp left 180 mV x 47 ps, an inv_16 -> inv_4 chain with about the same 20-80 % time
19 mV and a closed opening at 0 mV (its slow tail and A's own history).

So A's `max_transition` is now a measured limit (`exitswing/sim/a_drive.py`, spec.toml
`[liberty] a_drive_ramp_ps` and `a_drive_chains`). At every corner, on the sign-off netlist, each
drive is one PRBS7 run at the corner's eye rate into the reference link: ideal linear ramps on A of
10-50 ps (20-80 %), and the ideal source through kit chains (inv_16 -> inv_16, inv_8, inv_4, inv_2;
buf_16, buf_8, buf_4, buf_2), A's transition measured (the slower of its mean rise and fall over
settled edges). The limit is the transition of the last drive, in order of transition, before the
first one whose eye misses the targets (height >= 150 mV and opening at 0 mV >= 0.6 UI); the Liberty
carries it, and where even the smallest drive misses (slow), the smallest index (10 ps), with a
NOT_MET.md row. `cells/CMOS2CML_X1/CMOS2CML_X1_drive.md` lists every drive at every corner:

| corner (eye rate) | A max_transition | the drive at it | one step past it |
|---|---:|---|---|
| typical (10 Gb/s) | 15 ps | ideal 15 ps ramp: 248 mV x 65 ps | buf_16 (18.8 ps): opening 53 ps, under 0.6 UI |
| slow (8 Gb/s) | none (10 ps written) | - | the 10 ps ramp: closed |
| fast (10 Gb/s) | 50 ps | ideal 50 ps ramp: 396 mV x 91 ps | inv_16 -> inv_2 (59.6 ps): opening closed |

What this asks of a block: at typical only about an inv_16 (or stronger) right at A keeps the
stated eye; A's 43 fF (NOT_MET.md: three inv_4 inputs) is why. A timer now reports the issue's
drives (a 40 ps ramp, inv_16 -> inv_4, buf_4) as max_transition violations at A instead of passing
them. `tests/test_a_drive.py` simulates every drive again on the test run's own extraction and
checks: the drive at each corner's limit meets the targets and the one past it does not; every drive
within the committed Liberty's max_transition meets them; the committed drive report and the
NOT_MET.md row agree with the fresh run; a Liberty with the old 0.16 ns, with the past drive's
transition, or 2e-6 off the limit either way, a report with a drive's verdict flipped or its
transition moved, and a drive that inverts A (a bench failure) are each caught.

Issue 31: a copy whose `drive_figures` took A's transition as the faster edge (min of rise and fall)
passed CI, because the tests re-simulated the drives through the same code. Two checks now catch it.
Each drive's A rise, fall and transition, and the limit, are compared at every corner with a bench of
their own (`exitswing/sim/a_drive_independent.py`, gated in the build: `a_drive.agreement_problems`):
one rising and one falling step of the ideal source through the same drive into A of the sign-off
netlist, each after 4 ns of settling, measured on ngspice's own points by code of its own (A's 20-80 %
time, the larger of the two the transition); within 0.5 % or 0.05 ps ([agreement] a_transition_*).
The chains' edges differ by 0.2-26 ps (typical inv_16 -> inv_4: 40.37 ps rise, 29.13 ps fall), more
than 1.5 x that tolerance on every chain, so min for max or rise for fall fails on each
(`tests/test_a_drive_independent.py`, which also applies the case's patch to a copy of `a_drive.py`
and has it re-read this run's waves). And `drive_figures` itself is fed unequal rise and fall in both
orders (`tests/test_minmax.py`), as is every other min or max of the package (below, "Every min and
max").

VBN comes from a diode-connected sg13_lv_nmos fed by 250 uA and decoupled by 10 pF, as a block
decouples a bias line: undecoupled, the tail's gate-drain capacitance kicked it by +-80 mV at each
switching and the tail current in long runs sat 4 % off its DC value.

## Agreement: each figure against a bench of its own, and why each tolerance holds

At every corner, on both forms, at 10 Gb/s (no fallback rate); the values are `spec.toml [agreement]`:

| figure | independent bench | tolerance | why it holds (worst seen) |
|---|---|---|---|
| delays A -> TX, rise / fall / mean | history bench: each settled PRBS edge replayed after a quiet window with its 24 bits of history (2 x line delay + 4) | 0.5 ps | the same edge with the same reflections; only the second round trip (40 bits back), attenuated at both ends, is missing (0.12 ps) |
| inv1 delays | single-edge bench | 0.5 ps | a kit inverter chain with no line: nothing longer than 3 UI remembers (0.01 ps) |
| settled swing | DC bench (A held) | 2 % | bits held 3 UI before and 1 after sit on the DC level up to reflections (0.34 % at worst) |
| tail current | single-edge bench, VSS pin less VDD pin before each step | 0.5 % | the same DC operating point read on the other side of the cell: only leakage differs |
| load current | single-edge bench, VSS pin less VDD pin less the RX terminations' supply before each step, the larger | 0.1 % | what the line and the terminations do not take comes through the load: the same operating point read on the other side of the cell, only leakage and the settling 4 ns after an edge differ (0.0005 %); 0.1 % is ngspice's reltol on the transient |
| currents, powers, energy per bit | power bench: the same PRBS started half a period later, one period, trapezoid over ngspice's own time points | 1 % | a whole period of the same periodic sequence (0.04 % at worst) |
| eye height | isolated-bit bench (one 1 after long 0s, one 0 after long 1s), or the DC swing where that is smaller | 10 % | the worst patterns of a short-memory link are the isolated bits or the long runs at the DC level: at fast an isolated bit overshoots the settled level (443 against 400 mV, the pair's gate-drain kick), so the long runs are the worst there; worst seen 4.0 % (multi_finger typical) |
| eye width | isolated-bit bench | 10 % or 3 ps | the same, at a 0 mV slicer, on a 1 ps grid (3 %) |
| skew at the pair's gates, rise / fall | history bench (the pair's gates probed) | 0.5 ps | the gates see the line's reflections through the pair's gate-drain capacitance: a lone edge missed the PRBS skew by 0.5 ps at slow; replayed with its history, it is the same edge (0.02 ps) |
| A's input capacitance (and the inv_4 reference) | A driven through 1 kohm, charge from the voltage across it | 1 % | a full transition's charge depends only on its settled end states (0.2 %) |
| maximum rate | isolated-bit bench, bisected the same way | one bisection step (0.5 Gb/s) | the two eyes differ by up to 8 %: at the 150 mV line one may pass a probe rate the other fails |
| sense | DC sign | equal | |
| A's rise, fall and transition under each drive of A's drive limit, and the limit | one rising and one falling step through the same drive, each after 4 ns of settling (`a_drive_independent.py`) | 0.5 % or 0.05 ps | a settled PRBS edge is the same edge after 3 UI of the old level: 0.22 % (slow buf_2 fall, not quite settled in 3 UI), 0.030 ps (a 1 ps grid against ngspice's points) |

A lone edge with no history agrees within 0.01 ps with the PRBS edges that no reflection reaches,
but PRBS7 at 10 Gb/s has no settled falling edge that the reflection of an earlier edge (2 ns,
20 bits, later) misses, and reflections move the others by up to 6 ps at slow: hence the history
bench. A model of the power as charge per edge times edges per second missed the PRBS figure by
14 % at typical and 43 % at slow (short bits do not swing the pre-driver fully): hence the power
bench. The tests prove on the real figures that swapping this cell's own rise and fall delays
(0.61 ps apart at the closest, multi_finger fast), or its slow and fast figures, fails; 1 ps,
the tolerance first asked for, would let that pair swap unseen.

### CML-input cells (CML2CMOS_X1, `exitswing/sim/rx.py` against `rx_independent.py`)

At every corner at the corner's [rx] rate and swing (typical and fast 10 Gb/s, 150 mVppd; slow
8 Gb/s, 300 mVppd); the values are `spec.toml [agreement] rx_*`. Worst seen over the issue-8
schematics of the cell (three of them came and went while this was written) and the stand-in
`tests/cases/sim/CML2CMOS_standin.spice`, three corners each:

| figure | independent bench | tolerance | why it holds (worst seen) |
|---|---|---|---|
| delays INP/INN -> Y, FO1 and FO4, rise / fall; the kit inv_1 stage | history bench: each settled PRBS edge replayed after a quiet window with 8 bits of history | 0.02 ps | the same edge; only a memory longer than 8 bits differs (0.012 ps, slow). The first schematic's FO1 rise and fall at fast were 0.034 ps apart: 0.1 ps, the first value, would have let them swap unseen |
| duty-cycle distortion: (mean fall - mean rise delay) / UI over settled edges, signed (positive: Y's highs long) | the history bench's replayed edges, from the source step's middle | 0.0004 UI | two delays each within 0.02 ps: 0.0004 UI at 10 Gb/s; a shift common to both cancels (0.00005 UI, slow). A 1010 clock at the full rate missed by 0.023 UI at fast: it has no settled edge, so it measured something else |
| supply current | the same PRBS half a period on | 1 % | one periodic sequence (0.001 %) |
| error-free, eye height and width at Y | worst-pattern bench: 1010 for 2 ns, PRBS7's longest run (7 ones, 6 zeros), the isolated opposite bit, the run again, the other value held 3 bits; sampled at the mean delay of its two settled edges | equal; 10 %; 10 % or 3 ps | the bits PRBS is decided worst on, after no more equal bits than PRBS's longest run (0.02 %, 0.6 ps) |
| min swing, maximum rate at 150 and 300 mVppd | the worst-pattern bench, bisected the same way | one bisection step (5 mVppd, 0.5 Gb/s) | at the edge of the eye one may pass a probe the other fails; the patterns are the harsher by one step (seven 1s before an isolated 0 is not in PRBS7, five is) |
| sense | DC bench | equal | |

The earlier isolated-bit bench put 2 ns of quiet before each isolated bit: a self-biased node
drifts further in 2 ns than in PRBS7's longest run, and that bench disagreed with the PRBS at fast.
The 1010 preamble settles that node at the balanced average instead. The sampling instant is
the mean delay of the pattern's two settled edges, one instant for all bits as the PRBS's one
correlation lag: the 1010 edges never settle at the full rate (on the stand-in they gave 110 ps
against the PRBS's 128 ps and moved the decision across a one-UI pulse), and each pattern's own
settled edge put the decision 5-8 ps later than the PRBS's (two steps off at slow and fast).
Open: on the stand-in at slow the smallest error-free swing is 310 mVppd on the PRBS and 335 on
the patterns (five steps): its eye near that swing is about 50 ps of 125 wide, the PRBS samples
at its correlation lag (159 ps, about the median delay of all its edges) and the patterns at
their settled edges' delay (166-171 ps), at the eye's late edge. Typical and fast agree there.
The bit-error count itself (issue 32; before, it was compared only as error-free or not) is
counted again by code of its own (`rx_independent.bit_errors_per_period`) on the supply-current
bench, the same PRBS started half a period later, over its one period: the PRBS run's count over
[rx] patterns periods against patterns x that, within 10 % or one bit a period
([agreement] rx_bit_errors_*), on every plan, CI's included. On the extraction the two are equal:
24 / 16 / 0 (per_finger), 0 at every corner (multi_finger). In CI the history and worst-pattern
benches run on the sign-off form only, and the three searched figures are judged by the bracket
runs ("The receiver's independent benches in CI", above); `make` runs the table in full.

### The link (`exitswing/sim/link.py` against `link_independent.py`, issue 32)

Until issue 32 the link's figures came from its one bench and nothing else; a copy whose link bench
held the receiver at 1.2 V at every corner passed CI. Now, at every corner, in the build and in
CI's fresh run (`exitswing.rx_build.run_link`), a bench of its own: the same PRBS started half a
period later, one period, with the receiver instantiated by that module on its own supply
(`VRXIND`, the corner's VDD read from spec.toml), INP and INN on the lines' far ends, Y into one
kit inv_1; its figures by code of its own (nothing of link.py, measure.py or rx.py): the bit errors
(patterns x one period's), the latency to Y, the eyes at Y, at the RX input and at A. And the
maximum error-free rate R by two more runs: no bit error at R, a bit error one step (0.5 Gb/s) over
it (at R = 0 the lowest listed rate; none over the top listed rate). Tolerances `[agreement] link_*`:

| figure | tolerance | seen on the extraction (typical / slow / fast) |
|---|---|---|
| bit errors at the corner's rate | 10 % or one bit a period | 38 / 42 / 0 against 38 / 42 / 0 |
| latency, source to Y | 2 ps (two sampling steps) | 1289 / 1441 / 1211 against 1289 / 1440 / 1211 ps |
| eye heights at Y, at the RX input, at A | 1 % | at most 0.01 % apart (RX input at fast 396.43 / 396.40 mV) |
| eye widths | 1 % or 3 ps | 0.02 ps |
| maximum error-free rate | 0 errors at R, errors at R + 0.5 Gb/s | 8.5 / 5.5 / 12 Gb/s: 0 errors there, 8 a period one step over |

With the receiver at 1.2 V, fast's eye at Y reads 0.908 VDD against 0.9995 and its maximum rate
11.5 against 12 Gb/s: both fail this gate; the deck read-back below fails the deck itself.
`tests/test_link_independent.py` checks the measurement on made-up waves (the lowest 1 and the
highest 0 placed first and last, bits received wrong), the deck, and each figure just past its
tolerance either way at one corner with the others right; `tests/test_rx_characterise.py` the fresh
run's agreement and damaged link figures against it.

### Every deck read back (issue 32)

Every deck the build simulates is read back against spec.toml by code that parses the deck text on
its own, and each gate fails on a problem (`exitswing/sim/deckcheck.py` for the CMOS-input cell's
benches and A's drives, `rx_deckcheck.py` for the receiver's, `link_deckcheck.py` for the link's and
the independent link bench's, `lib_deckcheck.py` for the Liberty characteriser's and its independent
benches): the corner's .lib sections, .temp, .spiceinit and time step; every element accounted for
by its role (a source, an element or a dot command the benches do not write is a problem: an
unknown source, a second receiver, `.param`, `.ic`, an `alter`); each cell's supplies on sources of
their own at the corner's VDD, ground where ground belongs; the link, its caps and terminations; the
driver chain's kit cells in order; the source's levels, edges, rate and PRBS sequence; the
receiver's pins on the lines' far ends and its one load. A planned deck missing, or a deck in the
run folder that no check reads, is a problem. Before, only some decks were read back, and only in
tests; the link's and the drives' never. `tests/test_deck_readback.py` plants each fault at one
corner with the others right (the receiver's supply 0.01 V over and under, INP/INN swapped, the load
cell changed, .temp or a section changed, a drive's ramp a step off, a chain's cell swapped or
dropped, a garbled line), and applies the handed-over case c-link-supply to a copy of the package:
its link decks fail at slow and fast on the receiver's supply.

### Every min and max (issue 31)

Every extreme-value call of the package (min, max, argmin, argmax, .min(), .max(), their numpy
forms: 242 of them now) is classified in `tests/cases/minmax_sites.toml`: 127 decide a figure that is
judged, reported or written to a view, each with the fast tests that feed it unequal inputs in both
orders (`tests/test_minmax.py` and the modules' own tests); 115 draw layout, which DRC and LVS check,
or keep books (each with its reason). `tests/test_minmax_sites.py` fails on a call not in the list
or an entry whose call is gone or changed, and for each of the 127 swaps that one call (min for max)
in a copy of the package and runs its tests there: each swap must make them fail. It also applies
the case c-a-transition-minmax to a copy: the `drive_figures` test fails.

## Layout of the repository

- `spec.toml` - the one spec file: corners, link, PRBS, swing window, rates, tolerances, bench bias.
- `exitswing/` - shared mechanisms: `kit.py` (kit paths; an unknown kit is a `nokit` error),
  `rules.py`, `layers.py` (from the kit's .lyp), `template.py`, `devices.py` (sg13_lv_nmos/pmos,
  rppd upright or lying, ptap1, ntap1, contacts, vias), `blocks.py` (stage rows: inverters,
  transmission gates, split inverters, Metal3 track routes; the TopMetal1 power straps and their
  via stacks; ties; upright loads; gate risers), `cml.py` (the CML stage block: pair, tail, loads,
  TAIL strap and output buses, with its EM elements; CMOS2CML_X1's output stage is one),
  `rx_build.py` (the build's path for a CML-input cell and the link), `cellinfo.py` (each cell's
  folder, spec and declared pins), `placement.py` (copies placed as a block places them: the
  abutments, any site offset, the instance by position of the LVS gate), `freshness.py` (committed
  figures against a fresh run),
  `signoff/` (drc, lvs, pex, xor, em: the EM gate, block: a small block of the cell
  beside a kit cell for block LVS, sta: OpenSTA through the cell), `sim/` (benches, measurement,
  characterisation; `rx*.py` the receiver's, `link.py` the link's and `link_independent.py` its
  bench of its own, `a_drive.py` A's drive limit and `a_drive_independent.py` its lone edges,
  `lib_char.py` the Liberty characteriser, `lib_independent.py` its independent benches;
  `deckcheck.py`, `rx_deckcheck.py`, `link_deckcheck.py`, `lib_deckcheck.py` read every deck back),
  `lef.py`,
  `liberty.py` (Liberty
  writer and reader), `lib_build.py` (the build's Liberty step), `verilog.py` (the models),
  `timing_setup.py` (the demo's SDC and corner list), `datasheet.py`, `build.py`.
- `demo/` - the demo block's SDC and corner list (the block itself is not built yet).
- `cells/<NAME>/` - layout generator, hand-written schematic, cell spec (pins, sense), and the
  committed views.
- `tests/` - pytest; `tests/cases/` inputs we write ourselves, `tests/fixtures/` files taken from
  elsewhere; `tests/damage.py` makes the damaged copies each gate must catch.
- `NOT_MET.md` - the one list of what is not met yet: every missed figure and every cell, view,
  item and damaged copy of the mission not built yet (`[library]` in `spec.toml` says what the
  library must contain, `exitswing/library.py` derives the rows); CI prints it on every run.

## Packages

Everything named in the mission is served here, with these notes:
- klayout (the Python module, for LVS databases and the XOR) is a declared dependency in
  `pyproject.toml`; so is pypdf, which the EM gate uses to read the current limits from the kit's
  process specification PDF.
- klayout-pex needs Python 3.12: it is installed in its own venv (`.venv-kpex`). The 3.12 is found
  in this order (`exitswing.signoff.pex.find_python312`), each candidate run to check it really is
  3.12:
  1. `EXITSWING_PYTHON312`, a path to the interpreter (when set, it must be a 3.12: a wrong one is
     an error, not passed over);
  2. `python3.12` on `PATH`;
  3. pyenv, when a `pyenv` command is on `PATH`: `pyenv prefix 3.12`, else the newest 3.12.x of
     `pyenv versions --bare` (pyenv reads `PYENV_ROOT` from the environment as usual).

  When none gives a 3.12 the extraction stops with an error naming each lookup tried; set
  `EXITSWING_PYTHON312`, put `python3.12` on `PATH`, or `pyenv install 3.12`.
- ngspice, KLayout, Magic and the kit come with the machine image; the kit's `make lvs` flow is
  not used (it fails as installed), `run_lvs.py` is called directly.
