from pathlib import Path

import pytest

from zapincap import spec
from zapincap.sim import models, ngspice

CASES = Path(__file__).parent / "cases"
SPEC = spec.load()
NAMES = ("stack_begin", "stack_end", "out_begin", "out_end")


@pytest.fixture(scope="module")
def fet_models(tmp_path_factory):
    return models.write_fet_part(SPEC, SPEC.corner("tt").process, tmp_path_factory.mktemp("models"))


def stack_node(folder, models_path, slew_ns, load_pf):
    ramp = slew_ns / 0.6
    start = 0.1
    values = dict(models=models_path, cells=SPEC.root / "cells", start=start, end=start + ramp,
                  stop=start + ramp + 3.0, step=ramp / 50, load=load_pf,
                  window_begin=start + 0.2 * ramp, window_end=start + 0.8 * ramp)
    text = (CASES / "nor2_stack.sp").read_text().format(**values)
    return ngspice.run_session(folder, text, NAMES, reuse=False).points[0]


def test_stack_node_rides_above_the_rail_with_the_output_on_a_fast_edge(tmp_path, fet_models):
    # the node floats with the output through A's pfet and is pushed past VPWR while the input rises
    fast = stack_node(tmp_path / "fast", fet_models, 0.01, 0.0005)
    assert fast["stack_end"] > 1.8 + 0.1
    assert fast["stack_end"] - fast["stack_begin"] > 0.05
    assert fast["out_end"] > 1.8 + 0.1


def test_stack_node_stays_at_the_rail_on_a_slow_edge(tmp_path, fet_models):
    slow = stack_node(tmp_path / "slow", fet_models, 1.5, 0.0005)
    assert abs(slow["stack_begin"] - 1.8) < 0.05
    assert abs(slow["stack_end"] - 1.8) < 0.05
