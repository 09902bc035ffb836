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
       grid point of the arc, reported for every arc before its training design runs, zc_nor2_1 A among
       them (form-on-grid column of ``doc/results.rst``); ``tests/test_surrogate.py`` recovers the form's
       parameters
   * - DR-2
     - OpenSTA loads the next stage with the range ends, so scalar playback alone missed a swap
     - high
     - every range end is played back against a direct run at the grid point that sets it, and the chain
       is compared on max and min paths separately
     - playback rows of ``zapincap validate`` on every pin of the drive 2 and 4 inverters, zc_nand2_1,
       zc_nor2_1 and sky130_fd_sc_hd__nand2_1; max and min rows of both timed chains, the second through
       zc_nand2_1, zc_nor2_1 and zc_inv_4; ``tests/test_liberty.py`` reads the per-edge range ends back
       through OpenSTA
   * - DR-3
     - with the driver off, Z of einvp_1 never crossed half supply and the session failed
     - high
     - capacitance from a driver-off pass, timing from a driver-on pass, enable arcs from the opposite
       rail, disable arcs into a pull resistor
     - not built yet: stands with zc_einvp_1 in ``signoff/pending``
   * - DR-4
     - the kit median of an edge charge at one point sat at 24.5 percent, on the bound
     - high
     - the written scalars are the mean C_edge over the index grid (DR-15), with C_edge taken between the
       slew thresholds (DR-24), and the median is gated at every corner built
     - kit median row of ``zapincap build`` over sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nand2_1, with
       its histogram in ``build/reports/kit_median_tt.txt`` and in ``doc/results.rst``
   * - DR-5
     - a fault reusing the whole hold pass crashed on its failed crossing measures
     - medium
     - the hold pass measures charges only, and the fault replaces only the free-pass charges of one pin
     - ``[[fault]] hold_pass_as_free_pass`` in ``signoff/own_cells.toml``, caught by the unseen-point rows
       of zc_inv_1 A, whose direct runs the patch does not touch
   * - DR-6
     - ``reset`` restored the template's ramp, load and temperature, so every point ran at the same values
     - high
     - temperature, ramp and load are applied again after every ``reset``, and ngspice echoes the applied
       values, the temperature read through a source of value ``temper``, which the parser compares with
       the requested ones
     - two-point session test in ``tests/test_measure.py``; ``check_applied`` on every point of every run,
       with its limits in ``tests/test_deck.py``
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
     - ``tests/test_gates.py``; the hold-pass and rise and fall swap faults; the left-out zc_inv_lvtp_4,
       whose row in ``signoff/pending`` gives its measured miss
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
     - every cell centre and the middle of every cell edge are simulated, and a missed point adds the slew
       or load, or both, that split its interval, up to six rows and six columns; judging centres alone
       left rise_transition of zc_nor2_1 A 2.7 ps off 3/8 of the way along the lightest load row
       (``tests/test_between_points.py`` on the samples of 373bbef)
     - ``tests/test_grid.py``; ``tests/test_between_points.py`` against direct runs on the lightest load
       row; the between-point items of ``signoff run``
   * - DR-13
     - the fit had ten parameters, two aliased, and short learning curves were underdetermined
     - medium
     - one constant C_0, seven capacitance parameters with the overshoot's C_out (eight with the channel
       share), and fits of fewer points than the parameter count plus two refused
     - ``tests/test_surrogate.py``; the learning curves of ``doc/results.rst``, whose 8-point fits are
       marked underdetermined

Second and third rounds
-----------------------

The first library build and a second reading of the plan gave DR-14 to DR-18, and a review of the changed
plan gave DR-19 to DR-25.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-14
     - the frozen ten-point fit of zc_inv_lvtp_1 A rise was 12.28 percent off at 0.01 ns into 0.5 fF,
       where the input pushed the output to 2.40 V, and no held-out point fell in that corner
     - high
     - the overshoot term, the four slew and load corners in every training design, the unseen-point
       gate on every measured grid point, and Liberty written from the grid filled by the frozen fit
     - unseen-point rows of ``zapincap build``, in which that corner now stands at -1.74 percent (run of
       ``doc/results.rst``); the overshoot hand calculation in ``tests/test_measure.py``;
       ``tests/test_surrogate.py`` for the corners
   * - DR-15
     - rise and fall capacitance taken from C_full are equal by construction, so a swap cannot be seen
     - high
     - the scalars are the mean C_edge of each edge over the index grid, and C_full is reported beside them
     - playback rows of ``zapincap validate``; ``tests/test_playback.py`` swaps rise and fall in a copy of a
       written file and sees playback fail; ``[[fault]] rise_fall_swap_zc_nor2_1_A`` in
       ``signoff/own_cells.toml`` exchanges the rise and fall attributes of zc_nor2_1 A in the writer and is
       caught by that pin's playback rows
   * - DR-16
     - no rule said which side state supplies the timing table of a pin with several sensitizing states
     - medium
     - one timing group per sensitizing state with its ``when`` condition, and the chain run in the
       slowest and fastest states
     - ``tests/test_library.py`` for the groups and the largest state in every order;
       ``tests/test_side_states.py`` holds the side states of the NAND2, NOR2 and AOI21 pins to a hand
       truth table; ``tests/test_when_pick.py`` has OpenSTA take the slowest state on max paths and the
       fastest on min paths with free side inputs, only the tied state with tied ones, and each state's
       delay back from the SDF through ``sdf_cond``; ``zapincap validate`` times the ``a21oi_slow`` and
       ``a21oi_fast`` chains (B1 at A1 A2 = 10 and 00) on their four paths each
   * - DR-17
     - refinement that tests on the held-out points makes them no longer held out
     - medium
     - refinement stops on leave-one-out errors of the training points, and the unseen points are run
       once after the model is frozen
     - ``tests/test_surrogate.py`` refinement tests, including the leave-one-out fits that start from the
       fit to every training point; ``zapincap/build.py`` runs the direct session after the fit. The
       holding-device term of the form was chosen with the grid and held-out errors of the 32 arcs built at
       tt on 2026-12-20 in view (``doc/method.rst``), so for that one choice those points were not unseen
   * - DR-18
     - on mux2_1 the hold pass and the fit follow the output, not the node driven by the pin's own stage
     - medium
     - the hold pass holds the node driven by the pin's stage, and u follows that node
     - not built yet: stands with sky130_fd_sc_hd__mux2_1 in ``signoff/pending``
   * - DR-19
     - a pending row that leaves a kit cell out shrinks the kit median
     - high
     - the median is taken over every kit cell characterised, and a row names an own or a kit cell by its
       prefix with its measured miss
     - ``tests/test_library.py`` counts a left-out kit cell in the median and fails on a kit cell
       without results; ``tests/test_spec.py`` holds ``left_out`` to the prefix and the measured figure
   * - DR-20
     - the form left 5.27 percent on the whole grid of zc_inv_lvtp_1 A fall, which the overshoot term
       cannot remove
     - high
     - the form is proved on the whole grid of every arc, and the channel-share term joins it where the
       form leaves more than half the bound
     - ``form_proofs`` of every ``arc.json`` and the form column of ``doc/results.rst``: zc_inv_lvtp_1 A
       fall went from 8.00 to 3.57 percent with the switched-output share, and A rise from 9.77 to 3.56
       with the ramp step and the floating-output share, both still over half the bound. The drive 2 and
       4 cells of that pair leave 3.73 and 4.91 percent on A rise and 3.76 and 4.25 percent on A fall, and
       zc_inv_lvtp_4, whose frozen fit misses the bound on A rise, is left out of the own library and
       stands in ``signoff/pending`` with its figure; ``tests/test_surrogate.py`` for the choice of terms
   * - DR-21
     - the driver-off fit of zc_einvp_1 A was held to driver-on charges
     - high
     - driver-off arcs with their own sweep and form, and Z with its own sweep
     - not built yet: stands with zc_einvp_1 in ``signoff/pending``
   * - DR-22
     - 484 s of CI on two cores for 8 arcs would put the 68 arcs of the mission near 69 minutes
     - high
     - the FET part of the model library, one session an arc, the hold pass at index and training points,
       fewer direct runs, learning curves outside CI and faults that reuse finished sessions
     - the FET part (``tests/test_models.py`` requires equal results with the whole section at tt, ss and
       ff, for the sessions, the device table and the chain deck), one characterisation session an arc kept
       alive in ngspice's pipe mode (``tests/test_measure.py`` holds a session of three batches to the digits
       of three sessions and of a batch run), the hold pass at index, training and refinement points only,
       direct runs at the held-out points, learning curves in ``make library`` only, and fault copies that
       reuse the copied sessions. The sessions, ngspice CPU time and Python CPU time of every arc are in
       ``doc/results.rst`` and ``build/reports/cost.txt``, which ``.ci/run`` prints by cell kind
   * - DR-23
     - the select pin of mux2_1 drives no node of the data path
     - medium
     - the hold pass holds every node that the pin's own devices drive, and u follows the nearest that
       switches
     - not built yet: stands with sky130_fd_sc_hd__mux2_1 in ``signoff/pending``
   * - DR-24
     - the ramp charge averaged over the grid lay at 24.3 percent median error against the kit at tt
       and 25.9 percent at ss
     - high
     - C_edge is the charge while the input is between the header's slew thresholds, over that part of
       the swing, and the ramp charge and C_full are reported beside it
     - the linear-capacitor and Miller hand calculations in ``tests/test_measure.py``; the kit median row
       of ``zapincap build``; the ss median stands with the ss corner in ``signoff/pending``
   * - DR-25
     - the kit's plain netlists carry none of the layout's wiring and came out 19 percent low at the
       median, so the kit library failed the arcs check against the extracted layout
     - high
     - the kit cells are characterised from a C-only extraction of the kit's layout as well, and the kit
       library and its sign-off move to it as a whole
     - not built yet: stands in ``signoff/pending``; the kit library is still built from the plain
       netlists

Fourth round
------------

A review of the plan after the first multi-input cells gave DR-26 to DR-30.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-26
     - the size rule refuses kit cells with two device sizes of one polarity
     - high
     - a shift defined at the pin's own gate device, every size moved by its own gain
     - not built yet: stands with sky130_fd_sc_hd__mux2_1 and sky130_fd_sc_hd__einvp_1 in
       ``signoff/pending``
   * - DR-27
     - the chain gate compared two of each chain's four paths, and a path through a Miller-heavy pin
       missed by about 10 percent
     - high
     - four paths a chain with per-stage increments and delays, a chain through a Miller-heavy pin, and
       range ends from the delay-equivalent load of a kit driver, at the slowest index slew since DR-32
     - the chain rows of ``zapincap validate``, each against the ngspice delay of its own input edge;
       ``build/reports/chain_NAME.txt`` with the stage of every path; the range-end playback rows against a
       search on a linear capacitor; the hand checks of ``tests/test_chain.py`` and
       ``tests/test_equivalent.py``, where a pin of 9 fF and one of 2 fF give their own values back
   * - DR-28
     - an arc cost 4.1 times its own grid sweep, and its fit more Python than ngspice allows
     - high
     - the form and its Jacobian in closed form, shared proof starts, one characterisation session an
       arc, refinement that carries its fits from step to step, and a benchmark of five arcs
     - not met: ``zapincap bench`` (``make bench``) puts the five arcs at 1.66 to 2.58 times their sweeps,
       over the 1.5 of the fix, since the grid also simulates the middle of every cell edge, and
       ``signoff/pending`` lists them (figures and run in ``doc/method.rst``); Python stays under a third of ngspice on all five and on every
       arc of the CI sample (``doc/results.rst``); ``tests/test_bench.py`` holds the limits and the figures of
       a pair; ``tests/test_jacobian.py`` holds the Jacobian to finite differences for every term
   * - DR-29
     - two builds in one folder, an interrupt or a damaged file spoil the build folder
     - high
     - a POSIX record lock on the build folder, an end line with the point count in every session log,
       stored results refused by name, interrupts that end the build's own processes, and tool processes
       that die with their parent
     - ``tests/test_interrupt.py`` (two builds started together, where the second stops and names the first;
       a lock left by a killed build taken over; SIGINT and SIGTERM during a session, after which no process
       of the build remains and a rerun writes the same Liberty; an ngspice whose parent is killed ends);
       ``tests/test_ngspice.py`` (a log without its end line or cut inside its last number is simulated
       again); ``tests/test_bad_input.py`` (a damaged or stale stored result named by path, and each bad
       input of the probe ending in one line with every finished result unchanged);
       ``tests/test_devices.py`` (a worker judges a corner's temperature by the bounds beside the working
       folder's library.toml, not the package's). A Dask cluster's running tasks are not covered
   * - DR-30
     - no unseen point reaches the threshold corners of the box, where a fresh draw found a point over the
       bound
     - high
     - both thresholds at plus and minus 0.1 V at four gate points of the index join the unseen-point gate,
       and the form's free threshold slopes are mended by measured ones (DR-31)
     - the ``threshold`` points of every unseen-point row of ``zapincap build`` and ``zapincap validate``,
       16 direct runs an arc, none of them at a slope point, with the threshold column of
       ``doc/results.rst``; in the CI sample build of the final commit every arc meets the bound there,
       where the uncorrected fits of 8bcc562 missed on zc_inv_lvtn_4, zc_inv_lvtp_1, zc_inv_lvtp_2 and
       zc_inv_lvtp_4 A rise (-6.55 to -9.55 percent at the same points); ``tests/test_slopes.py`` holds
       the gate points apart from the slope points

Fifth round
-----------

A review of the first fix of DR-30 gave DR-31, and a critical path cut from a real design with a review of
its first fix gave DR-32.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-31
     - free threshold slopes fitted with the rest of the form trade against the overshoot term and are not
       determined by ten points, and a rule that carries corner slopes on log slew and log load fails next
       to the fastest and lightest corner
     - high
     - the free slopes are measured by slope runs at nine index points, and the measured less the form's
       slope is carried by the form's own error along the edge position plus a piecewise-linear rest over
       the slope points, zero at nominal thresholds
     - the slope batch of every characterisation session and the threshold points of the unseen-point
       gate (DR-30); the slope table of ``doc/results.rst``; the comparison of carrying rules in
       ``doc/method.rst`` (Threshold slopes), on a sweep of every index point of the 32 arcs;
       ``tests/test_slopes.py`` for the zero at nominal thresholds, the carrying rule off the slope points
       in both axes and in the last interval, missing and garbled slope runs, and one session slope
       against a pair of direct runs; ``zapincap bench`` for the cost of the slope runs (DR-28)
   * - DR-32
     - the written rise and fall capacitances lay outside their own ranges, and a 37-stage path of real
       fanout missed its min paths by 16 percent with range ends from the fastest slew into the lightest
       load, while ranges widened to hold C_edge broke the Miller-heavy chains
     - high
     - the range ends are the kit driver's delay-equivalent loads at the slowest index slew over the index
       loads and side states, argued from the loads that four drivers meet at two pins and from five chains
       timed with each candidate definition; the scalars stay C_edge, and every value outside its range is
       listed with its reason
     - the twenty chain rows of ``zapincap validate`` (inverters, gates, miller, the 37-stage fanout chain
       with two or three fanout cells on every net and the six-pair miller_long chain), each with its path
       timed again without ranges; the range-end playback rows against a search at the slowest slew; the
       definitions compared in ``doc/method.rst`` (Liberty); the chain table and the list of values outside
       their ranges in ``doc/results.rst``; ``tests/test_equivalent.py`` for the ends in both orders and a
       range end as a capacitor in a deck written apart; the per-pin searches of the long chains run in
       ``make library`` only
