# zapincap-surrogate

zapincap-surrogate characterises the input pin capacitance of CMOS cells on sky130 with ngspice, fits a physics-form surrogate of that capacitance against input slew, output load and the threshold shifts of the nfet and pfet, and writes Liberty that OpenSTA and Yosys read. The same ngspice sessions give the NLDM delay and transition tables, and a hold pass with the output held stiff splits the capacitance into its held part and its Miller part.

## Fresh machine

The machine needs ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT` and the `signoff` command, which are part of the project's machine image. Everything else is installed by the commands below.

Build the default library (every cell and corner of `library.toml`, then the accuracy gates):

    make library

Pass the tests (unit tests, the CI sample of `library.toml`, the accuracy gates and `signoff run` on both configurations):

    make test

`.ci/run` calls `make test` after installing what it uses.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/own_cells.toml` judges the own cells and `signoff/kit_cells.toml` the kit cells run through the same pipeline. Every unmet figure and every part of the plan not built yet stands in `signoff/pending`, which CI prints.

## Running the command

`make install` installs the package in editable mode with its test packages, which puts the `zapincap` command on the path. The command reads `library.toml` of the working folder, or the file named as its first argument, and resolves every path in it (cells, chains) from the folder of that file, where it also reads `spec/bounds.toml` and `signoff/pending`. It writes the build folder `build/` in the working folder. One installed `zapincap` therefore serves any checkout, run from that checkout's root. The Python code, the deck templates of `decks/` and the Tcl of `sta/` come from the checkout that was installed.

Without an install, the same commands run from the project root as `python3 -m zapincap.cli`, which takes the package of the working folder before any installed one:

    python3 -m zapincap.cli build --sample ci --cells zc_inv_1 --jobs 4

## Commands

| command | does |
|---|---|
| `zapincap build [library.toml] [--sample ci] [--cells NAME ...]` | devices, sessions, fits, direct runs, Liberty under `build/lib/CORNER/`, reports under `build/reports/`; with `--cells` only those cells are characterised again, and the sample's other cells are written from their stored results, which must be of the cell's present netlist |
| `zapincap validate [--sample ci] [--cells NAME ...]` | the accuracy gates (held-out and grid points, Liberty playback, kit median, timed chains) and the Yosys link and ABC mapping of each written library |
| `zapincap devices [--corner tt]` | threshold and vth0 shift gain of each 1.8 V device at its size in the cells |
| `zapincap write`, `zapincap report`, `zapincap verilog` | Liberty, reports or own-cell Verilog again from the arc results |
| `zapincap probe [--cells NAME ...]` | the probe netlists of the own cells, with sense sources in every device leg |
| `python3 -m zapincap.checks.chain [--chain NAME] [--jobs N] [--sample all]` | the timed chains of `library.toml` in OpenSTA against ngspice, four paths each, with the stage delays and the delay-equivalent load of every chain pin, those of chains with `ci_loads = false` with `--sample all` only |
| `zapincap bench` (`make bench`) | the cost benchmark of three arcs against a plain sweep of each arc's timing grid, not part of `make test` |

`zapincap COMMAND --help` gives the help of every option. The options that most runs set are these.

| option | commands | meaning |
|---|---|---|
| `--sample ci` or `--sample all` | build, write, validate, report, verilog | the cells and corners of the `[ci]` table, or every cell at the corners of `[build]` (the default) |
| `--corner NAME` | build, write, validate, report, verilog | a corner of `library.toml` in place of the sample's, repeatable |
| `--cells NAME ...` | build, validate, probe | these cells only; `build` characterises them again and keeps the stored results of the sample's other cells, and `validate` judges only the rows that they make |
| `--jobs N` | build, validate | worker processes, each running one ngspice at a time; `build` takes every core by default and `validate` one, for the chains' pin-load searches |

A validation judges the rows that its cells make: the unseen-point and playback rows of those cells, the kit median when they include a kit cell, the chains that instance one of them, and the Yosys link and mapping of each library that holds one of them. A build of own cells alone, such as `build --cells zc_inv_1` in a fresh clone, writes the own library and takes no kit median.

The commands exit 0 when every gate they judge passes, 1 on a miss or a failed arc, and 2 on bad input, which they name in one line and stop on before anything in `build/` is replaced. A stored arc result that does not parse is named by its path. `build` simulates that arc's cell again, and `write`, `validate` and `report` refuse it, as they refuse a stored result of an earlier netlist of its cell.

## Declaring a cell

Each cell is a `[[cell]]` table of `library.toml`. A kit cell keeps the kit's name, takes its subcircuit from the kit's SPICE netlist and its area from the kit's LEF, and is written to the kit library:

    [[cell]]
    name = "sky130_fd_sc_hd__nand2_1"
    library = "kit"
    netlist = "kit"
    inputs = ["A", "B"]
    output = "Y"
    function = "!(A&B)"
    index_cell = "sky130_fd_sc_hd__nand2_1"
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8_hvt"

`inputs`, `output` and `function` (a Liberty function string) must be those of the kit Liberty's cell. `index_cell` names the kit cell whose `cell_rise` load index the cell's tables take, and `nfet` and `pfet` the device models whose thresholds the characterisation shifts, which must be the only models of their polarity in the cell. An own cell sets `library = "own"`, `netlist` to its file under `cells/` and `probe` to its probe netlist. A kit cell counts in the kit median of every build and validation that selects it, and joins CI when `[ci] cells` lists it.

Before a build simulates anything, every selected cell is checked against its declaration: the function must parse and read exactly the inputs, the subcircuit must have a port for each input and the output and no port besides them and the supplies, every device line must have the node count of its kind, a kit cell must match the kit Liberty, and a DC operating point of the netlist at every combination of input levels must give the declared function at each corner. The DC runs are kept under `build/truth/` and read again while their decks are unchanged.

## Cost

`make library` builds the same 52 arcs at tt as the CI sample, which holds every cell, and adds a learning curve to every arc and, in `validate --sample all`, the pin-load searches of the fanout and miller_long chains. The last recorded runs on this machine are these.

| run | figures |
|---|---|
| the two commands of `make library` without its install step (`zapincap build --sample all --jobs 5`, then `zapincap validate --sample all --jobs 5`) on a clean clone of 921b6b0, pinned to five cores beside a CI run on two others and a bench on the last, 2026-12-21 | the build in 402 s (1729.6 CPU seconds of ngspice and 167.5 of Python for the 52 arcs), the validation in 3500 s, most of it the pin-load searches and the runs of the 37-stage fanout chain; every gate passed but the kit mapping and the three left-out arcs of `signoff/pending` |
| `.ci/run` of a clean clone at commit 1378b7a, pinned to two cores with an empty HOME on an otherwise idle machine (Results, sections Cost and Gates) | the 52 arcs in 719 s, about 28 s an arc with both cores busy (1298.0 CPU seconds of ngspice, 25.0 an arc, and 97.5 of Python, 1.9 an arc), and the whole CI run in 1649 s; a run of 921b6b0 beside the `make library` run above took 958 s and 2262 s |

An interrupt (SIGINT, SIGTERM or SIGHUP) stops a build's local process pool and every ngspice process that the build started, and prints how many finished sessions are kept and the command that resumes the build, but it would not stop the running tasks of a Dask cluster.

## Packages

The project imports numpy, scipy (`least_squares` for the physics fit), scikit-learn (the Gaussian-process peer), threadpoolctl (one BLAS thread for each fit) and tqdm (the progress of long builds), and pytest runs the tests. It drives the machine's ngspice, OpenSTA and Yosys as programs and reads the sky130A kit under `$PDK_ROOT`.

The method is described in `doc/method.rst`, the figures of the last runs in `doc/results.rst`, and the design review in `doc/design_review.rst`.
