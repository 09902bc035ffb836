from zapincap.fit import surrogate


def train(run, point, box, timing, terms, holding, sampling, seeds, limits):
    """Training points of an arc: the design, then one refinement point at a time while leave-one-out
    misses the bound and the point budget lasts.

    run(points) simulates a batch and returns its records; point(**inputs) makes a session point.
    The refinement's memory, with the peer kernel that its last step reached, comes back with them.
    """
    design = surrogate.training_design(sampling["train_points"], seeds["train"], box, timing)
    points = list(run([point(**inputs) for inputs in design]))
    candidates = surrogate.design(surrogate.CANDIDATE_COUNT, seeds["candidates"], box)
    refinements = 0
    memory = {}
    while True:
        candidate = surrogate.refine_step(points, timing, candidates, limits,
                                          max_points=sampling["max_train_points"], terms=terms,
                                          peer_seed=seeds["peer"], holding=holding, memory=memory)
        if candidate is None:
            return points, refinements, memory
        refinements += 1
        points += run([point(**candidate)])


def learning(run, point, box, timing, heldout, terms, holding, sampling, seeds, limits, corrected=None):
    """Learning curve on a separate design, which never changes the frozen model.

    corrected(fit) gives each fit of the curve its own slope correction, as the frozen fit has.
    """
    design = surrogate.training_design(sampling["max_train_points"], seeds["learning"], box, timing)
    points = list(run([point(**inputs) for inputs in design]))
    return points, surrogate.learning_curve(points, heldout, timing, limits, terms=terms, holding=holding,
                                            corrected=corrected)
