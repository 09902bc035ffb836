import numpy as np
import pytest

from zapincap.fit import surrogate

SPANS = surrogate.Spans(0.6, 0.6)
POWER = {"C_0": 1.84, "c_n": 0.6, "c_p": -0.4, "C_m": 0.31, "u_1": 1.4, "p": 1.3, "C_out": 1.2}
RAMPED = {"C_0": 1.84, "c_n": 0.6, "c_p": -0.4, "C_m": 0.31, "u_0": 0.55, "w": 0.18, "C_out": 1.2}
EXTRA = {"C_ch": 0.9, "K_s": 0.004}
TERM_SETS = [(), ("channel_share_switched",), ("channel_share_floating",), ("ramp_step",),
             ("ramp_step", "channel_share_switched"), ("ramp_step", "channel_share_floating")]
# edge positions below the step, inside it and past its end: the power step runs from u 0 to u_1 1.4,
# the ramp from about 0.37 to 0.73 with its rounded ends
POSITIONS = {"u_1": (-0.3, 0.7, 2.5), "u_0": (0.2, 0.55, 0.95)}


def values_of(terms):
    base = RAMPED if "ramp_step" in terms else POWER
    return {name: base.get(name, EXTRA.get(name)) for name in surrogate.parameter_names(terms)}


def inputs_at(positions, holding):
    """Form inputs whose edge positions are the given u, at three different slews, loads and shifts."""
    slew = np.array([0.05, 0.3, 1.2])
    transition = np.array([0.04, 0.12, 0.5])
    load = np.array([0.0005, 0.004, 0.03])
    ramp, edge = slew / SPANS.input, transition / SPANS.output
    delay = ramp / 2 + edge / 2 - np.asarray(positions) * edge
    inputs = surrogate.form_inputs(slew, load, [0.06, -0.08, 0.1], [-0.05, 0.09, 0.07], delay, transition, SPANS,
                                   holding)
    assert inputs["position"] == pytest.approx(positions, abs=1e-12)
    return inputs


def central_differences(function, values, names):
    """Derivatives by central differences, with one Richardson step to take out the cubic error."""
    columns = []
    for name in names:
        step = 1e-4 * max(abs(values[name]), 0.01)

        def difference(h):
            up, down = dict(values), dict(values)
            up[name] += h
            down[name] -= h
            return (function(up) - function(down)) / (2 * h)
        columns.append((4 * difference(step / 2) - difference(step)) / 3)
    return np.column_stack(columns)


@pytest.mark.parametrize("holding", [None, "n", "p"])
@pytest.mark.parametrize("terms", TERM_SETS)
def test_form_jacobian_against_differences(terms, holding):
    values = values_of(terms)
    names = surrogate.parameter_names(terms)
    positions = POSITIONS["u_0" if "ramp_step" in terms else "u_1"]
    inputs = inputs_at(positions, holding)
    step = surrogate._form_parts(values, inputs)[1]["step"]
    # one point below the step, one inside and one past its end
    assert step[0] < 0.05 and 0.2 < step[1] < 0.8 and step[2] > 0.95
    closed = surrogate._form_jacobian(values, inputs, names)
    differences = central_differences(lambda trial: surrogate._form(trial, inputs), values, names)
    assert closed.shape == (3, len(names))
    np.testing.assert_allclose(closed, differences, rtol=1e-5, atol=1e-9)


def test_power_step_is_flat_in_its_parameters_past_both_kinks():
    inputs = inputs_at(POSITIONS["u_1"], None)
    closed = surrogate._form_jacobian(POWER, inputs, ("u_1", "p"))
    assert closed[0].tolist() == [0.0, 0.0]
    assert closed[2].tolist() == [0.0, 0.0]
    assert np.all(closed[1] != 0)


@pytest.mark.parametrize("hold", [True, False])
@pytest.mark.parametrize("nominal", [True, False])
def test_fit_jacobian_with_pinned_terms_and_hold_rows(hold, nominal):
    slews = [0.01, 0.03, 0.1, 0.3, 1.0, 1.5, 0.05, 0.5, 0.2, 0.7, 0.02]
    points = []
    for number, slew in enumerate(slews):
        load = 0.0005 * (1.6 ** number)
        dvn, dvp = (0.0, 0.0) if nominal else (0.02 * (number % 5) - 0.04, 0.1 - 0.02 * (number % 7))
        delay, transition = 0.02 + 8.0 * load + 0.1 * slew, 0.015 + 6.0 * load + 0.05 * slew
        c_edge = float(surrogate.physics_form(dict(POWER, K_s=0.004), slew, load, dvn, dvp, delay, transition,
                                              SPANS, "p"))
        points.append({"slew": slew, "load": load, "dvn": dvn, "dvp": dvp, "delay": delay, "transition": transition,
                       "c_edge": c_edge * (1 + 0.01 * (-1) ** number), "c_edge_hold": 1.8 + 0.01 * number})
    problem = surrogate._Problem(points, None, ("channel_share_switched",), hold, SPANS, "p")
    assert problem.fitted == (["C_0", "C_m", "u_1", "p", "C_out", "K_s"] if nominal
                              else ["C_0", "c_n", "c_p", "C_m", "u_1", "p", "C_out", "K_s"])
    vector = np.array([dict(POWER, K_s=0.004)[name] for name in problem.fitted])
    closed = problem.jacobian(vector)
    assert closed.shape == (len(points) * (2 if hold else 1), len(problem.fitted))

    def residual(trial):
        return problem.residual(np.array([trial[name] for name in problem.fitted]))
    differences = central_differences(residual, dict(zip(problem.fitted, vector)), problem.fitted)
    np.testing.assert_allclose(closed, differences, rtol=1e-5, atol=1e-9)
    # the Jacobian taken right after the residual at the same point reuses its parts
    problem.residual(vector)
    np.testing.assert_array_equal(problem.jacobian(vector), closed)
