# Library views: LEF, Verilog, CDL

The committed files under `views/` are generated from the built cells; they are
never edited by hand.

| file | written by | from |
|---|---|---|
| `views/lef/creeptune.lef` | `creeptune/views/lef.py` | `build/gds/<cell>.gds` + the cells' `Pin`s, `template.SITE` |
| `views/verilog/creeptune.v` | `creeptune/views/verilog.py` | `Cell.function` (signal ports only) |
| `views/verilog/creeptune_pwr.v` | `creeptune/views/verilog.py` | same, with `VDD VSS VBN VBP` ports |
| `views/cdl/creeptune.cdl` | `creeptune/views/cdl.py` | `build/cdl/<cell>.cdl`, sorted by cell name |

## Commands

```sh
make views         # netlist + gds, write build/views/, copy it over views/ (the update command)
make views-check   # netlist + gds, write build/views/, compare with views/, LEF-vs-GDS check
```

`views-check` (also run by `make test`) compares every file in `build/views/`
with the committed one **byte-exact**; on a difference it prints a unified diff
(`views/...` vs `build/views/...`) and fails.  After a cell change, run
`make views` and commit the changed `views/` files with the change.  It then runs
the LEF-vs-layout check (`creeptune/checks/lefcheck.py`) on the regenerated LEF.
Results: `build/results/views-check/library.json`.

Every writer takes the whole library (`all_cells()`): a new cell appears in all
four files without code changes, as long as its GDS and CDL are built.

## LEF

* `VERSION 5.7`, layer names of the kit tech LEF (`Metal1`, `Metal2`); read it
  after `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`.
* `SITE ct_site`: `CLASS CORE`, `SYMMETRY Y`, size from `creeptune/template.py`
  (0.480 x 5.040).
* One `MACRO` per cell, sorted by name: `CLASS CORE` (logic and any other kind),
  `CORE WELLTAP` (tap), `CORE SPACER` (fill), `CORE TIEHIGH` / `CORE TIELOW` (a
  tie cell whose outputs are all `1'b1` / all `1'b0`); `ORIGIN 0 0`, `FOREIGN`,
  `SIZE` = the GDS prBoundary (189/4), `SYMMETRY X Y`, `SITE ct_site`.
* PINs: one `RECT` per GDS pin shape (Metal1 8/2, Metal2 10/2).  The pin name is
  the text label (8/25, 10/25) lying on a pin shape; a pin shape without a label
  of its own gets the label of the net it is joined to by drawn Metal1/Via1/Metal2
  (the stick compiler writes one label per net, e.g. the Metal1 bias pads take
  the name of the Metal2 bias track).  An unnamed pin shape, a label on no pin
  shape or two labels on one net stop the writer.
* `DIRECTION` from the `Pin` (input/output/inout); `USE`: signal `SIGNAL`,
  power `POWER` + `SHAPE ABUTMENT`, ground `GROUND` + `SHAPE ABUTMENT`, bias
  `SIGNAL` + `SHAPE ABUTMENT` + `PROPERTY creeptuneUse "bias"` (declared in
  `PROPERTYDEFINITIONS`).  OpenROAD routes bias nets as ordinary signal nets
  (`USE ANALOG` changes nothing there, see the toolchain notes).
* `OBS`: drawn Metal1 (and Metal2) not covered by a pin shape, merged and cut
  into rectangles.
* Deterministic: cells sorted, pins in the order signal, bias, power, ground
  (by name within each), rectangles sorted, every number with 3 decimals.

## Verilog

Two separate files, no `` `ifdef USE_POWER_PINS ``: `creeptune.v` has only the
signal ports (synthesis, OpenROAD/OpenSTA netlists); `creeptune_pwr.v` adds the
supply and bias ports (`input VBN, VBP; inout VDD, VSS`) in the cell's pin
order.  Outputs are `assign OUT = <Cell.function[OUT]>;`; tie cells assign their
constant; tap and fill cells are empty modules (ports only in `_pwr`).  A cell
with state (e.g. a future c2mos latch) sets the attribute `verilog` (module
body text): it replaces the assigns in both files.

## CDL

`creeptune.cdl` is a two-line header and then each `build/cdl/<cell>.cdl`
(hdl21, `M` devices `sg13_lv_nmos/pmos`) in sorted cell order.

## LEF-vs-layout check

`creeptune/checks/lefcheck.py` parses the LEF itself and, for each cell:
a MACRO exists (and none for unknown cells); `SIZE` equals the prBoundary (at
the origin); the PINs are exactly the cell's pins; every PIN `RECT` lies inside
the GDS pin shapes of the same layer carrying that pin's label; every such GDS
pin shape is covered by the pin's RECTs.  A failure reads
`<cell>: lefcheck: pin <pin>: RECT ... is not on the GDS Metal1 pin shape labelled <pin>`.

## Tests (`tests/test_views.py`)

Build netlists, GDS and views into a temporary build folder (~12 s), then: the
views equal the committed `views/` byte for byte and regenerate identically; the
LEF check passes on the real cells and fails, naming the cell and pin, on a copy
of the real LEF with one signal-pin RECT moved 1 um (and on a wrong SIZE); and
`openroad -exit tests/cases/lef_read.tcl` (kit tech LEF, then ours) reads every
master with no WARNING/ERROR line.
