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

## Commands

| command | does |
|---|---|
| `zapincap build [library.toml] [--sample ci] [--cells NAME ...]` | devices, sessions, fits, direct runs, Liberty under `build/lib/CORNER/`, reports under `build/reports/`; with `--cells` only those cells are characterised again, and the sample's other cells are written from their stored results, which must be of the cell's present netlist |
| `zapincap validate [--sample ci]` | the accuracy gates (held-out and grid points, Liberty playback, kit median, timed chains) and the Yosys link and ABC mapping of each written library |
| `zapincap devices [--corner tt]` | threshold and vth0 shift gain of each 1.8 V device at its size in the cells |
| `zapincap write`, `zapincap report`, `zapincap verilog` | Liberty, reports or own-cell Verilog again from the arc results |
| `zapincap probe [--cells NAME ...]` | the probe netlists of the own cells, with sense sources in every device leg |
| `python3 -m zapincap.checks.chain [--chain NAME] [--jobs N] [--sample all]` | the timed chains of `library.toml` in OpenSTA against ngspice, four paths each, with the stage delays and the delay-equivalent load of every chain pin, those of chains with `ci_loads = false` with `--sample all` only |
| `zapincap bench` (`make bench`) | the cost benchmark of three arcs against a plain sweep of each arc's timing grid, not part of `make test` |

An interrupt (SIGINT, SIGTERM or SIGHUP) stops a build's local process pool and every ngspice process that the build started, and prints how many finished sessions are kept and the command that resumes the build, but it would not stop the running tasks of a Dask cluster.

## Packages

The project imports numpy, scipy (`least_squares` for the physics fit), scikit-learn (the Gaussian-process peer) and threadpoolctl (one BLAS thread for each fit), and pytest runs the tests. It drives the machine's ngspice, OpenSTA and Yosys as programs and reads the sky130A kit under `$PDK_ROOT`.

The method is described in `doc/method.rst`, the figures of the last runs in `doc/results.rst`, and the design review in `doc/design_review.rst`.
