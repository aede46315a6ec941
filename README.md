# Dapsim

Dapsim (Detector Array Photoreceiver SIzing Model) sizes analog blocks on IHP SG13G2 from its own gm/ID tables,
writes their SPICE netlists and testbenches, and draws their layouts with klayout.db. Its first block is the
current-mode photoreceiver pixel: three cascaded 1:4 current mirrors (the first with its gates driven by a source
follower from PD, the second with a regulated output cascode), an active load and a comparator against VREF. The second is the capless LDO that feeds the pixel array's
1.0 V rail, with a class-AB output stage on its error amplifier, held on its schematic until its layout exists. Only `sg13_lv_nmos` and `sg13_lv_pmos` are used.

## Commands

| Command | What it does |
|---|---|
| `make` | Installs the Python packages that are missing, then builds the tables, the Pelgrom fit, the pixel's sizes, the detector capacitance, the netlists (`build/netlist/`), the layouts (`build/gds/*.gds`), the sizing report (`build/doc/sizing.md`), the LDO's sizes, netlists and report (`python3 -m dapsim size-ldo`, `build/sizing/ldo_sizing.md`) and the pixel's hand-over views. Each step prints the files it writes. |
| `make test` | Runs `make`, the project's layout check (`python3 -m dapsim check`) and its own LU.b and wide-metal rule scripts (`python3 -m dapsim rules`) on every built layout, then the pytest suite, then `signoff run` on every configuration in `signoff/`, whole. |

These are the only two commands a new user needs. Every step is a file target under `build/` with its real inputs
(its own modules, the limits file, the kit's model files and the outputs of earlier steps), so a second `make`
does nothing and `make -q all` exits 0. A change to a limits file or to a module rebuilds only what depends on it.
The step names (`make tables`, `size`, `netlist`, `layout`, `report`) remain as aliases.

Note that `make` calls two tools besides Python. The Verilog-A model of the pixel is fitted to signoff's own
extraction of the drawn pixel, so `make` runs `signoff extract signoff/pixel.toml` into `build/extracted/` before
the fit. It then compiles `views/dap_pixel.va` with OpenVAF into `build/va/dap_pixel.osdi`.

The hand-over model stands in for the pixel in larger benches. `views/dap_pixel_model.spice` has the pixel's six
ports in the same order and holds the compiled model and its fitted card, so a bench loads
`build/va/dap_pixel.osdi` with `pre_osdi`, includes the wrapper and names `dap_pixel_model` in place of
`dap_pixel`. The wrapper reads the kit's corner parameters, so the kit's MOS corner library must be loaded as for
any pixel bench. Its range and worst errors are in the datasheet. `python3 scripts/model_speed.py` runs a 5 x 5
checkerboard page read on 25 extracted pixels and on 25 models and prints the ratio of their run times.

Because make goes by time stamps, every run of `make` first reads the table archives in `build/tables/`. A table
that was cut short or overwritten is set back to 1970 and named on stderr, so that make rebuilds it. A step that
reads a bad table stops with one line that names the file and the command that rebuilds it.

The steps run their ngspice jobs in a pool with one worker for each core that the process may run on. On a
shared machine the pool can be capped with `DAPSIM_WORKERS`, for example `DAPSIM_WORKERS=2 make`. Any value
other than a positive whole number is refused by every step.

`make views` copies the freshly built netlists, benches, reports and views over the committed ones in `cells/`,
`benches/`, `doc/` and `views/` (the xschem symbol, the LEF abstract and the hand-over model's wrapper).
The pixel datasheet (`python3 -m dapsim datasheet`, `doc/pixel_datasheet.md`) quotes the pixel's signoff table,
so it needs a `signoff run signoff/pixel.toml` first. CI holds the committed copies to the rebuilt ones, and
`make test` rebuilds the datasheet after the signoff run and compares it.

## When the rebuilt check fails

CI and `signoff run` hold every committed netlist, bench and view to the one that `make` builds, and report
`rebuilt: benches/model.sp differs` (or the like) when they part. This is expected after a change to a generator.
Run `make views` to refresh the committed copies, then read `git diff` before committing them. A difference that
no change of yours explains points to a generator that does not give the same file on every run.

## Benches by hand

A built bench can be run in ngspice without signoff. `python3 -m dapsim deck BENCH --corner CORNER` writes
`build/decks/BENCH_CORNER/deck.sp` from `build/netlist/` (so `make` comes first) and puts the kit's `.spiceinit`
beside it. The deck holds the corner's models, temperature and supply and the cell subcircuits that the bench
reaches. `--mismatch` switches to the mismatch models with a fixed `--seed`.

| Benches | Corners from | The deck adds |
|---|---|---|
| `gain`, `threshold`, `bandwidth`, `supply`, `dark`, `pixel_gain`, `powerup`, `m1_loop`, `m2_loop` | `signoff/pixel.limits.toml` | |
| `model`, `model_supply`, `model_bandwidth` | `signoff/pixel.limits.toml` | a `pre_osdi` line that loads `build/va/dap_pixel.osdi` |
| `ldo_dc`, `ldo_loop`, `ldo_loop_biased`, `ldo_psrr`, `ldo_dropout`, `ldo_load_step`, `ldo_line_step`, `ldo_quiescent`, `ldo_step`, `ldo_startup`, `ldo_release` | `signoff/ldo.limits.toml` | the kit's `cornerRES.lib` and `cornerCAP.lib` sections of the corner's `res` and `cap` (typ when it names none), and the load and rail capacitance |

The LDO benches take `iload` and `cload` as parameters, and the start-up bench also `ramp`. The deck sets each to
the first value that the LDO limits give it (5 uA and 1 pF), or else that the own rows of `signoff/ldo.toml` give
it (1 us), and `--param iload=100u --param cload=50p` picks others. The model decks run on
the schematic cells, whereas signoff runs them on the extracted pixel.

The `.spiceinit` loads the kit's OSDI models from `$PDK_ROOT/$PDK`, so both variables must name this kit in the
shell that runs ngspice. In a shell set up for another kit, put `PDK=ihp-sg13g2` on both command lines:

```
PDK=ihp-sg13g2 python3 -m dapsim deck ldo_loop --corner ss
cd build/decks/ldo_loop_ss
PDK=ihp-sg13g2 ngspice -b deck.sp
```

## Crossings

`python3 -m dapsim crossings` runs each block once at the crossings that the locked corners do not hold (ss cold,
ff hot at low supply, sf and fs for the pixel, and for the LDO the passives against the opposite transistor corner
at -40 C and 85 C and no load at all), through `signoff sim` on `signoff/crossings/*.toml`. It writes one figure per case and row to
`doc/crossings.csv`, naming the commit of the build and each command, and the tables of `doc/crossings.md` from
it. CI does not run it, because it takes several minutes. The datasheet quotes the record.

## Tools

The machine's tools are used where they lie: Python 3.11, ngspice, KLayout, Magic and Netgen, and the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`. The first prerequisite of every step is `build/.packages`. Its recipe
(`scripts/install_packages.py`) installs with pip the dependencies and the test extra of `pyproject.toml` that
cannot be imported, then touches the stamp. Dapsim itself is never installed. A bare `pytest` puts the clone it
runs in first on the path, so it tests that clone's code.

Every step refuses a `PDK` other than `ihp-sg13g2` and names it. An unset `PDK` means `ihp-sg13g2`, and the
Makefile sets it for its own steps. `make PDK=...` with another kit stops with the steps' own refusal before it
builds anything. The ngspice run folders go to `build/runs`, or to `$DAPSIM_RUNS` when it is set.
A step that is stopped by SIGTERM or Ctrl-C ends its pool workers and their ngspice runs with it, and leaves no
output that a later step would read.

The project needs the machine's sign-off command, `signoff`. It judges every cell for DRC, LVS and extraction and
runs the benches on the extracted netlists over the locked corners. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Layout

| Path | Holds |
|---|---|
| `dapsim/` | the package (`python3 -m dapsim STEP`) and the engines that know no block |
| `dapsim/layout/`, `dapsim/views/` | the layout engine and the views of any block |
| `dapsim/pixel/`, `dapsim/ldo/` | each block's description, sizing and benches |
| `cells/`, `benches/` | generated schematics and testbenches, each naming its generator in its first line |
| `signoff/` | the signoff configuration, a copy of the locked limits, and `pending` |
| `tests/` | pytest tests, `tests/cases/`, `tests/fixtures/` and planted faults in `tests/faults/` |
| `doc/` | the design review table, reports and datasheets |
