# hawkcmp: current-mode analog IP on SKY130

Analog and current-mode blocks on sky130A (`nfet_01v8` / `pfet_01v8`), 1.62-1.98 V, -40 to 125 C, each signed off
like a tape-out block: a CACE datasheet held over corners and mismatch, DRC on two decks, LVS, and the same rows
re-run on the extracted netlist.

| Block | What it is | Datasheet |
|---|---|---|
| `blocks/hawkcmp_comparator` | Current comparator ported from a published design (improved Wilson inputs, differential stage, two common-source stages and an inverter) | `blocks/hawkcmp_comparator/docs/hawkcmp_comparator_datasheet.md` |
| `blocks/hawkcmp_sh` | Switched-current sample-and-hold ahead of the comparator (pfet memory with a regulated drain, bootstrapped sampling switch with dummy, clock phases from one pin). Not signed off: rows fail, and its full PVT set has not been run yet (issue 17) | `blocks/hawkcmp_sh/docs/hawkcmp_sh_datasheet.md` |

**The brief's limits stand as written.** Every limit the brief (`../shared/brief/brief.md`) fixes is in the datasheets
exactly; `spec/brief.tsv` holds the brief's table as data and `make test` compares every limit, corner, supply and
temperature, Monte Carlo count and seed, and bench condition with it. A row the brief does not fix got its limit
once, when it was made: `spec/project_limits.tsv` holds those, and the same check fails on a limit on neither list. What is not met, and what the brief asks for that is not built yet, is on one generated
list, printed in full by CI: **`docs/not_yet_met.md`** (see "The not-yet-met list" below).

## The two commands (fresh machine: the tools of the brief and sky130A at `PDK_ROOT`, default `/opt/pdk`)

    make signoff     # every block: full PVT set (5 corners x 3 supplies x 3 temperatures) and 40-draw Monte Carlo
                     # on the schematic, layout, both DRC decks, LVS, layout check, extraction and every row with a
                     # pass mark re-run on it, CACE cross-check, block steps, planted faults, datasheets, then
                     # docs/not_yet_met.md. Every block runs to the end; exits non-zero on a failing step or a
                     # failing row the committed list does not hold (a regression).
                     # `make signoff BLOCK=<cell>` (or `make -C blocks/<cell> signoff`) signs off one block; the
                     # list keeps the other blocks' committed rows and says which results it holds.
                     # `SET=short MC_DRAWS=5` signs off at the short set with 5 extracted Monte Carlo draws: how
                     # hawkcmp_sh's committed documents are made until its full set is affordable (issue 17).
    make test        # what CI runs (.ci/run): the same on the short PVT set (tt 1.8 V 27 C, ss 1.62 V 125 C,
                     # ff 1.98 V -40 C) with the full Monte Carlo, plus the brief check; prints every block's rows
                     # (limit, best, worst, margin, status), this run's not-yet-met list in full, and "N passed,
                     # N failed". A row that misses its limit fails the run unless the committed list already
                     # holds it (a regression fails: also a listed row more than 5 % of its limit worse than
                     # listed). A block may cap the Monte Carlo draws CI runs on its extracted netlist
                     # (CI_MC_DRAWS: hawkcmp_sh runs 5 of 40). Every generated document CI regenerates (physical
                     # note, LEF, .mag views, CACE's pages, the Verilog model's tt figures, hawkcmp_sh's hand
                     # analysis) must equal the committed one byte for byte (flow/docs_fresh.tcl).

Today both commands show the brief's rows that the design misses, and both pass while each is on the committed list:
`make signoff BLOCK=hawkcmp_comparator` on a fresh clone exits 0 and leaves `git status` clean (every regenerated
document byte-identical), as does `make signoff BLOCK=hawkcmp_sh SET=short MC_DRAWS=5`.

`make release VERSION=x.y` tags a release, and refuses (exit 1, naming them) while `docs/not_yet_met.md` holds an
`open` row, an item of the brief not built or an escaping fault, or an `out of reach` row whose block's
`docs/attempts.md` lacks the analysis or three measured attempts.

Set-up happens inside both commands: `flow/setup.sh` makes `build/venv` (Python 3.11) with the two packages the flow
imports from PyPI, `matplotlib` (plots) and `cace` 2.13 (CACE itself). Everything else is the machine's own tools:
ngspice, xschem, Magic, netgen, KLayout, tclsh, iverilog, and the system python3 with PyYAML (tclsh here has no YAML reader).

## Layout of the repository

    blocks/<cell>/          one folder per block, laid out like a CACE IP
      Makefile              what the generic flow needs to know (layout cells, CACE rows) and the block's own steps
      xschem/               schematics (one cell per file) and symbols
      cace/<cell>.yaml      the datasheet: pins, conditions, every row with its limit, the brief's and the paper's figure
      cace/templates/       one bench per measured quantity (xschem, CACE placeholders)
      mag/                  Magic Tcl layout generators (one per cell), the generated .mag, the layout check
      lef/ verilog/         abstract view, behavioural model and its test
      analysis/             hand analysis (Tcl)
      docs/                 datasheet, physical summary, spec revision, port note (generated ones say so)
    flow/                   the generic flow: names no block, reads everything from the block's datasheet/Makefile
    spec/                   the brief as data: brief.tsv (its table and conditions), brief_items.tsv (each item of
                            the brief and what implements it); project_limits.tsv (the limits of rows the brief
                            does not fix, each set once when its row was made)
    tests/cases/<cell>/     test inputs the project writes: checker cases, planted faults, wrong layout variants
    tests/cases/spec/       the brief check's just-past cases; tests/cases/release/: the release gate's cases;
                            tests/cases/pex_netcap/: the physical note's per-net C on a small extracted netlist
    tests/*.sh, *.tcl       test drivers: the brief's just-past cases, the stale-document case
    docs/                   project-wide: not_yet_met.md, flow_cost.md
    build/                  everything generated (netlists, GDS, simulations, extraction); ignored by git

## The not-yet-met list

`docs/not_yet_met.md` is generated (`make not-yet-met`, at the end of `make signoff`, by `flow/not_yet_met.tcl`) from
every block's committed sign-off rows (`blocks/<cell>/docs/<cell>_rows.tsv`) and fault outcomes
(`blocks/<cell>/docs/<cell>_faults.tsv`), both written by the block's `datasheet` step, and from `spec/brief_items.tsv`.
It holds:
- every datasheet row that misses its limit in any source (schematic, extracted `pex`, `pex-full`), with the limit, the
  brief's figure, the best and the worst figure, and a status: `open`, or `out of reach` when the block's
  `docs/attempts.md` holds, under `## Row: <row>`, an `### Analysis` and three `### Attempt n: <title>` sections with
  distinct titles, each with a `Measured:` and a `Limited by:` line (`attempts_gap` in `flow/lib.tcl`);
- every item of the brief not built yet (a cell, a row, a block, a fault, as `spec/brief_items.tsv` maps them);
- every planted fault that escapes a check that must catch it (the brief's faults by the checks the brief names);
- every block whose rows or fault outcomes are missing ("Blocks whose results this list lacks": holds a release);
- apart, the issues' goals beyond the limits, and which results the list holds: each block's rows file with the PVT
  sets and Monte Carlo draws behind it (the first line of the rows file), and its fault outcomes (information).
It is empty only when every item is built and met. `make test` builds the same list from its own run, prints it in
full, and names the committed list's rows it meets ("met in this run: make signoff takes it off").

## How the flow runs a datasheet

`flow/run_benches.tcl -block blocks/<cell> -set short|full -source schematic|pex` reads the block's CACE 5.2 datasheet,
netlists each bench template with xschem (the library path covers every block's `xschem/`, so a block can use another's
cells), substitutes the `CACE{...}` placeholders the way CACE does, and runs ngspice in parallel over the PVT set, with
progress. Shared conventions live once in `flow/lib.tcl`: the PVT sets, the Monte Carlo corners, the datasheet checks.

- Models: each deck loads `build/models/sky130_reduced.lib.spice` (`flow/models.tcl`): the kit's own `.lib` sections with
  `models_fet.spice` cut down to the FETs the decks use. It loads in 0.4 s instead of 3.6 s and gives the kit's figures
  (same Monte Carlo draws; `make test` checks it against the kit's library). The kit files stay where they lie.
- `make cace` (in a block) runs CACE itself on the same datasheet and templates at tt, 1.8 V, 27 C with the kit's
  library, and `flow/cace_compare.tcl` checks every figure and its Pass/Fail status against the Tcl runner's. The rows CACE cannot express
  (3 sigma of a looped Monte Carlo, the PVT sweep) are left to the Tcl runner; the datasheet keys it adds (`brief`,
  `paper`, `only_corner`, `except_corner`, `pvt_set`, `monte_carlo`, `supply_swept`) are ignored by CACE.
- A row that names its corner, supply and temperature (e.g. the sample-and-hold's `droop` at ff, 1.98 V, 125 C, the
  brief's point) runs at exactly those points in every run set; a row that names only some of them narrows the set.
- `flow/datasheet.tcl` holds every figure against its limit and writes the Markdown datasheet and a row summary
  (limit, brief, best, worst, margin, status); `flow/not_yet_met.tcl` builds the list from the summaries, the fault
  suites and `spec/brief_items.tsv`; `flow/spec_check.tcl` holds the datasheets and the flow's PVT sets against
  `spec/brief.tsv` and `spec/project_limits.tsv`.
- Bad input stops with a clear message: PDK_ROOT unset or wrong, an unknown block or corner, a datasheet row without a
  limit, a bench that produced no figure, a malformed results line.

Steps of one block (each a make target in `blocks/<cell>`, failing loudly): `netlist`, `netlist-lvs`, `sim`, `sim-short`,
`layout`, `drc`, `lvs`, `layout-check`, `pex`, `sim-pex`, `sim-pex-full` (rows named by the block's `PEX_FULL_ROWS` on the
extracted netlist at every PVT point, beyond the sign-off; misses are listed), `lef`, `cace`, `datasheet`, `faults`, and the block's own
(`hand`, `plots`, `verilog`, `verilog-test` for the comparator). From the top: `make <step> BLOCK=<cell>`.
The cost of the flow, before and after the reduced models, is in `docs/flow_cost.md`.

## hawkcmp_comparator

`out` is high when I1 > I2. This is v3 (issue 16): a constant-gm bias cell sets the tail and the Wilsons' bias sinks,
so the decision speed no longer follows the input level (the delay at each flash threshold, 2.5 to 17.5 uA, is held
against the delay at 10 uA at every PVT point). Every row is measured with both inputs driven by pfet_01v8 mirrors on
the block's own vdd, as the sample-and-hold and the flash slice drive it. The figures are in
`blocks/hawkcmp_comparator/docs/hawkcmp_comparator_datasheet.md` (schematic at 45 PVT points and extracted at the
short set side by side, and v2's rows beside them); what is not met yet is on `docs/not_yet_met.md`.

| Pin | Direction | Range |
|---|---|---|
| vdd | supply | 1.62-1.98 V. The bias cell starts by itself: vdd may ramp from 0 in 1 us to 1 ms with the inputs already driven (start-up rows) |
| vss | ground | 0 V |
| i1 | current into the pin (signal) | 0-20 uA. Input compliance: at 20 uA the pin sits at least 0.25 V below vdd at every PVT point (the datasheet's compliance row; its highest voltage above vss is the pin-voltage row), so a pfet_01v8 mirror output on the same vdd stays saturated. Recommended driver: `cace/templates/pmirror_drv.sch` (4 units of W=4 L=1 per side). About 0.1 pF of MOS capacitance sits on each input (it damps the input mirror's loop). |
| i2 | current into the pin (reference) | 0-20 uA, same compliance and driver |
| out | digital output | high when I1 > I2, rail to rail |

| View | Where (in `blocks/hawkcmp_comparator/`) |
|---|---|
| Schematics and symbols | `xschem/` (`hawkcmp_comparator`, `wilson_in`, `diff_stage`, `gain_stage`, `bias`); the benches' input driver `cace/templates/pmirror_drv` |
| Datasheet and benches | `cace/hawkcmp_comparator.yaml`, `cace/templates/tb_*.sch` |
| Layout generators, layout check | `mag/*.tcl`, `mag/layout_check.tcl` |
| Behavioural Verilog (figures written from the tt simulation by `make verilog`) | `verilog/` |
| Abstract view | `lef/hawkcmp_comparator.lef` |
| Planted faults (mis-size of M1 and of the brief's M3, open tail, poly spacing, bias without its start-up) | `tests/faults.sh`, `tests/cases/hawkcmp_comparator/faults/` |
| Hand analysis | `analysis/hand_analysis.tcl` -> `docs/hand_analysis.md` |
| Limits and their trade-offs, port note, physical summary, CACE cross-check, v2's rows (compared in the datasheet) | `docs/spec_revision.md`, `docs/port_note.md`, `docs/physical.md`, `docs/cace_summary.md`, `docs/hawkcmp_comparator_baseline.tsv` |

## hawkcmp_sh

Samples a current while `clk` is high and delivers it during hold. The input current flows OUT of `in` (into an
upstream sink, e.g. an nfet_01v8 mirror output); during hold the held current flows OUT of `out`, so `out` connects
straight to the comparator's `i1` (co-simulated: rows `cosim_*`). The figures, schematic and extracted at the short
set (its full 45-point set has not been run yet), are in `blocks/hawkcmp_sh/docs/hawkcmp_sh_datasheet.md`; the reasons for every choice in
`docs/design_note.md`, the limits' in `docs/spec_revision.md`, first-order estimates in `docs/hand_analysis.md`.

| Pin | Direction | Range |
|---|---|---|
| vdd | supply | 1.62-1.98 V |
| vss | ground | 0 V |
| in | input current, flowing OUT of the pin | 0-20 uA; during sample the pin sits 0.3-1.0 V above vss (it is M1's gate voltage) |
| out | held current, flowing OUT of the pin during hold | 0-20 uA, with `out` anywhere from 0.3 V to 1.35 V (the comparator's highest input-pin voltage); open during sample |
| clk | digital input, rail to rail | high = sample (track), low = hold; the benches sample 300 ns at 1 MS/s |

| View | Where (in `blocks/hawkcmp_sh/`) |
|---|---|
| Schematics and symbols | `xschem/` (`hawkcmp_sh`, `sh_mem`, `sh_reg`, `sh_boot`, `sh_clkgen`); the benches' input sink `cace/templates/nmirror_snk` |
| Datasheet and benches | `cace/hawkcmp_sh.yaml`, `cace/templates/tb_*.sch` (co-simulation: `tb_cosim.sch`) |
| Layout generators, layout check | `mag/*.tcl`, `mag/layout_check.tcl` (dummy next to the switch on the held node; M1 and CH in guard rings) |
| Behavioural Verilog and its test | `verilog/` |
| Abstract view | `lef/hawkcmp_sh.lef` |
| Planted fault (layout short between the held node and d; the brief's short, held node to `in`, is not built yet and is on the list) | `tests/faults.sh`, `tests/cases/hawkcmp_sh/faults/` |
| Hand analysis | `analysis/hand_analysis.tcl` -> `docs/hand_analysis.md` |
