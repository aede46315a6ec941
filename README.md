# Dapsim

Dapsim (Detector Array Photoreceiver SIzing Model) sizes analog blocks on IHP SG13G2 from its own gm/ID tables,
writes their SPICE netlists and testbenches, and draws their layouts with klayout.db. Its first block is the
current-mode photoreceiver pixel: three cascaded 1:4 current mirrors, an active load and a comparator against
VREF. Only `sg13_lv_nmos` and `sg13_lv_pmos` are used.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the tables, the detector capacitance, the netlists (`build/netlist/`) and the layouts (`build/gds/*.gds`), and says where they are. |
| `make test` | Runs `make`, then the pytest suite, then `signoff run` on every configuration in `signoff/`, whole. |

`make views` copies the freshly built netlists and benches over the committed ones in `cells/` and `benches/`.
CI holds the committed copies to the rebuilt ones.

## Tools

The machine's tools are used where they lie: ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Python 3.11 with the packages in `pyproject.toml` is installed by `.ci/run`.

The project needs the machine's sign-off command, `signoff`. It judges every cell for DRC, LVS and extraction and
runs the benches on the extracted netlists over the locked corners. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Layout

| Path | Holds |
|---|---|
| `dapsim/` | the package (`python -m dapsim STEP`) |
| `cells/`, `benches/` | generated schematics and testbenches, each naming its generator in its first line |
| `signoff/` | the signoff configuration, a copy of the locked limits, and `pending` |
| `tests/` | pytest tests, `tests/cases/`, `tests/fixtures/` and planted faults in `tests/faults/` |
| `doc/` | the design review table, reports and datasheets |
