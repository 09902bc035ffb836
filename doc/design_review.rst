Design review
=============

Each finding of the plan's design review changed the design as below. A finding whose part is not built
yet keeps its rule in the method and stands in ``signoff/pending`` with that part.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - a Miller term in the slew ratio alone left 5.6 percent on the dense grid of zc_inv_1 A rise
     - high
     - the Miller term is a logistic step in the position of the output edge within the input ramp
     - ``form %`` column of ``build/reports/arcs.txt`` from ``zapincap build``: the form fitted to every
       grid point of the arc; ``tests/test_surrogate.py`` recovers the form's parameters
   * - DR-2
     - OpenSTA loads the next stage with the range ends, so scalar playback alone missed a swap
     - high
     - every range end is played back against a direct run at the grid point that sets it, and the chain
       is compared on max and min paths separately
     - playback rows of ``zapincap validate``; chain max and min rows; ``tests/test_liberty.py`` reads the
       per-edge range ends back through OpenSTA
   * - DR-3
     - with the driver off, Z of einvp_1 never crossed half supply and the session failed
     - high
     - capacitance from a driver-off pass, timing from a driver-on pass, enable arcs from the opposite
       rail, disable arcs into a pull resistor
     - not built yet: stands with zc_einvp_1 in ``signoff/pending``
   * - DR-4
     - the kit median of an edge charge at one point sat at 24.5 percent, on the bound
     - high
     - the written scalars are the mean C_edge over the index grid (see case 1 below), and the median is
       gated at every corner built
     - kit median row of ``zapincap validate`` with its histogram in ``build/reports/kit_median_tt.txt``
   * - DR-5
     - a fault reusing the whole hold pass crashed on its failed crossing measures
     - medium
     - the hold pass measures charges only, and the fault replaces only the free-pass charges of one pin
     - ``[[fault]] hold_pass_as_free_pass`` in ``signoff/own_cells.toml``, caught by the held-out rows of
       zc_inv_1 A
   * - DR-6
     - ``reset`` restored the template's ramp, load and temperature, so every point ran at the same values
     - high
     - temperature, ramp and load are applied again after every ``reset``, and ngspice echoes the applied
       values, which the parser compares with the requested ones
     - two-point session test in ``tests/test_measure.py``; ``check_applied`` on every point of every run
   * - DR-7
     - ``alterparam`` of the vth0 shift erased the ss corner's own offset
     - high
     - the parameter is set to the corner's own value plus the converted step
     - ss corner test in ``tests/test_measure.py``; the kit-as-loaded comparison in every ss or ff run of
       ``zapincap devices``
   * - DR-8
     - +0.1 of the parameter moved nfet_01v8 by +0.305 V and pfet_01v8 by -0.277 V
     - medium
     - ``zapincap devices`` measures the gain and sign, and shifts are sampled in measured volts
     - device table in ``doc/method.rst``; sign tests in ``tests/test_devices.py``
   * - DR-9
     - a rule that drops a missing cell let every planted fault pass
     - high
     - ``signoff/pending`` is a committed input; the build leaves out exactly what it lists and
       ``zapincap validate`` fails on any other miss and on a stale row
     - ``tests/test_gates.py``; the hold-pass fault
   * - DR-10
     - the planned form left +6.8 percent at the fast, light corner
     - high
     - as DR-1
     - as DR-1
   * - DR-11
     - ngspice ran two threads and made a two-core pool 11 to 37 times slower
     - high
     - ``set num_threads=1`` in every run folder, a failure when CPU time exceeds wall time by a tenth,
       and a fixed CI sample
     - CPU-over-wall tests in ``tests/test_ngspice.py``; the CI wall time printed by ``.ci/run``
   * - DR-12
     - 11 of 36 cell centres of inv_1 cell_fall missed 5 percent or 2 ps
     - medium
     - every centre is simulated, and a row and column are added at a missed centre, up to six each
     - ``tests/test_grid.py``; the between-point items of ``signoff run``
   * - DR-13
     - the fit had ten parameters, two aliased, and short learning curves were underdetermined
     - medium
     - six capacitance parameters with one constant, and fits of fewer than eight points refused
     - ``tests/test_surrogate.py``; the learning curves of ``doc/results.rst``, whose 8-point fits are
       marked underdetermined where the rule applies

Second review
-------------

Four more cases were found by reading the plan. Each was checked as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 20 40

   * - case
     - failing case
     - state
     - check and fix
   * - 1
     - rise and fall capacitance taken from C_full are equal by construction, so a swap cannot be seen
     - fixed
     - held for the plan: C_full of zc_inv_1 A was 2.1403 fF rising and 2.1404 fF falling in the
       ``zapincap build --sample ci`` run of 2026-12-19. The scalars are now the mean C_edge over the
       index grid (2.0039 and 1.9615 fF in that run), and C_full is reported beside them. The swap fault
       comes with zc_nor2_1 and must fail on a scalar.
   * - 2
     - no rule said which side state supplies the timing table of a pin with several sensitizing states
     - not built yet
     - one timing group is written per sensitizing state with its ``when`` condition; the timed chain in
       the slowest and fastest states stands in ``signoff/pending`` with zc_a21oi_1
   * - 3
     - refinement stopped on the held-out points, so they were no longer held out
     - fixed
     - refinement stops on leave-one-out errors of the training points, and the held-out design is run
       once after the model is frozen
   * - 4
     - on mux2_1 the hold pass and the fit follow the output, not the node driven by the pin's own stage
     - not built yet
     - the hold and the edge timing of a multi-stage cell are to be taken on the probe netlist's node
       driven by the pin's stage; stands in ``signoff/pending`` with sky130_fd_sc_hd__mux2_1
