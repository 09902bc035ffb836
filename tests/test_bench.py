import pytest

from zapincap import bench
from zapincap.bench import BenchError


def row(ratio, share):
    return {"arc": "zc_case.A.rise.none", "ratio": ratio, "python_share": share}


@pytest.mark.parametrize("ratio, share, misses", [
    (1.4999, 0.3333, []),
    (1.5001, 0.3333, ["ratio"]),
    (1.4999, 0.3334, ["Python"]),
    (1.5001, 0.3334, ["ratio", "Python"]),
])
def test_limits_just_inside_and_just_past(ratio, share, misses):
    found = bench.judge([row(ratio, share)])
    assert len(found) == len(misses)
    for line, kind in zip(found, misses):
        assert ("times the plain sweep" in line) == (kind == "ratio")
        assert ("of ngspice's CPU time" in line) == (kind == "Python")


def run(ngspice, python):
    return {"cpu_seconds": ngspice, "python_cpu_seconds": python}


def sweep(seconds):
    return {"cpu_seconds": seconds, "points": [{}] * 162}


@pytest.mark.parametrize("arc, python, swept, ratio, share", [(12.0, 2.0, 10.0, 1.4, 1 / 6), (10.0, 2.0, 12.0, 1.0, 0.2)])
def test_ratio_and_share_with_unequal_arc_and_sweep_in_both_orders(arc, python, swept, ratio, share):
    figures = bench.pair_figures(run(arc, python), sweep(swept))
    assert figures["ratio"] == pytest.approx(ratio)
    assert figures["python_share"] == pytest.approx(share)
    assert figures["sweep_points"] == 162


def test_summary_takes_the_median_ratio_and_the_largest_share():
    pairs = [bench.pair_figures(run(12.0, 2.0), sweep(10.0)), bench.pair_figures(run(10.0, 3.0), sweep(10.0)),
             bench.pair_figures(run(9.0, 1.0), sweep(10.0))]
    for order in (pairs, pairs[::-1]):
        found = bench.summary("zc_case.A.rise.none", order)
        assert found["ratio"] == pytest.approx(1.3)
        assert found["python_share"] == pytest.approx(0.3)
        assert found["arc_core_seconds"] == pytest.approx(13.0)


@pytest.mark.parametrize("damaged", [run(0.0, 1.0), run(10.0, -1.0)])
def test_a_pair_without_a_time_fails(damaged):
    with pytest.raises(BenchError, match="CPU time of a pair"):
        bench.pair_figures(damaged, sweep(10.0))
    with pytest.raises(BenchError, match="sweep CPU time"):
        bench.pair_figures(run(10.0, 1.0), sweep(0.0))


def test_no_pair_fails():
    with pytest.raises(BenchError, match="no pair ran"):
        bench.summary("zc_case.A.rise.none", [])


def test_unknown_arc_is_refused():
    with pytest.raises(BenchError, match="the bench has no arc zc_case.A.rise.none"):
        bench.main(labels=["zc_case.A.rise.none"])
