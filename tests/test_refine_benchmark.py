import importlib.util

import pytest

from crasize.lna import netlist, refine

spec = importlib.util.spec_from_file_location("refine_benchmark", netlist.ROOT / "bench/refine_benchmark.py")
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)


class Search:
    def __init__(self, *scores):
        self.evaluations = []
        for index, (value, margins, repeat_of) in enumerate(scores):
            self.evaluations.append(refine.Evaluation(index, {}, refine.Score(value, "", margins), repeat_of))


def test_the_first_candidate_that_meets_every_row_is_counted_without_repeats():
    search = Search((-0.2, {"a": -0.2, "b": 0.1}, None), (-0.2, {"a": -0.2, "b": 0.1}, 0),
                    (0.0, {"a": 0.0, "b": 0.3}, None), (0.1, {"a": 0.1, "b": 0.2}, None))
    assert benchmark.first_met(search) == 2


@pytest.mark.parametrize("margins", [{"a": -0.001, "b": 0.5}, {"a": 0.5, "b": -0.001}])
def test_a_candidate_just_short_of_one_row_is_not_counted(margins):
    assert benchmark.first_met(Search((-0.001, margins, None))) is None


def test_a_failed_candidate_is_never_counted():
    search = Search((refine.WORST, {}, None))
    search.evaluations[0].score.failure = "op at tt 27 C: no result"
    assert benchmark.first_met(search) is None


def test_the_count_to_a_score_stops_at_the_first_that_reaches_it():
    search = Search((-0.5, {}, None), (-0.3, {}, None), (-0.3, {}, 1), (-0.1, {}, None))
    assert benchmark.count_to(search, -0.3) == 2
    assert benchmark.count_to(search, -0.2) == 3
    assert benchmark.count_to(search, 0.0) is None
