# ---------------------------------------------------------------------------
# test_trim.py : code search of the production trim
# ---------------------------------------------------------------------------

import math
import random

import pytest

from aq import trim


def square_root_law(f_code0):
    return lambda code: f_code0 * math.sqrt((32 + code) / 32)


def nearest(law):
    return min(range(128), key=lambda code: abs(law(code) - trim.TARGET_HZ))


@pytest.mark.parametrize("f_code0", [4.0e6, 4.6e6, 5.25e6, 5.9e6, 6.6e6, 7.5e6])
def test_search_finds_the_nearest_code(f_code0):
    law = square_root_law(f_code0)
    assert trim.search(law) == nearest(law)


def recorded_search(law):
    asked = []

    def measure(code):
        asked.append(code)
        return law(code)

    return trim.search(measure), asked


def test_first_code_is_64():
    _, asked = recorded_search(square_root_law(5.25e6))
    assert asked[0] == 64


def test_out_of_range_ends_at_the_rails():
    assert trim.search(square_root_law(2.0e6)) == 127
    assert trim.search(square_root_law(9.0e6)) == 0


def test_each_code_is_simulated_once():
    _, asked = recorded_search(square_root_law(5.25e6))
    assert len(asked) == len(set(asked))


@pytest.mark.parametrize("exponent", [0.3, 0.45, 0.55, 0.8])
@pytest.mark.parametrize("f_code0", [4.0e6, 5.25e6, 6.6e6, 7.9e6])
def test_law_like_the_oscillator_takes_four_runs(f_code0, exponent):
    law = lambda code: f_code0 * ((32 + code) / 32) ** exponent  # noqa: E731
    code, asked = recorded_search(law)
    assert code == nearest(law)
    assert len(asked) <= 4


# The search figures of the tt trim in the CI run of commit e52c54a, where
# the bisection ran 64, 32, 48, 40, 44, 42 and 41; other codes follow the
# law through codes 32 and 64.
TT_SEARCH = {64: 9.3538e6, 32: 7.4725e6, 48: 8.4703e6, 40: 7.9913e6,
             44: 8.2404e6, 42: 8.1204e6, 41: 8.0572e6, 39: 7.9347e6}


def test_tt_search_keeps_the_bisection_code():
    code, asked = recorded_search(
        lambda c: TT_SEARCH.get(c, 7.4725e6 * ((32 + c) / 64) ** 0.554))
    assert code == 40
    assert asked == [64, 38, 40, 41]


@pytest.mark.parametrize("seed", range(40))
def test_any_monotone_law_ends_at_the_nearest_code(seed):
    rng = random.Random(seed)
    steps = sorted(rng.uniform(2e6, 12e6) for _ in range(128))
    if seed % 2:
        steps = [steps[code // 16 * 16] + code for code in range(128)]  # plateaus
    code, asked = recorded_search(lambda c: steps[c])
    assert code == nearest(lambda c: steps[c])
    assert len(asked) == len(set(asked))
    assert len(asked) <= trim.INTERPOLATED_RUNS + 7


# ---- the core that a trim reads -------------------------------------------

def test_schematic_core_is_refused(cases):
    with pytest.raises(trim.TrimError, match="no extracted element"):
        trim.check_extracted([cases / "core_schematic.spice"])


def test_extracted_core_is_taken(cases):
    trim.check_extracted([cases / "core_extracted.spice"])


# ---- second look after the final run ----------------------------------------
# The figures are those of the ff_hot trim that chose code 7 on its search runs
# and read 1.006% on its final run (signoff sim of the trim bench at ff_hot).

FF_HOT_SEARCH = {4: 7.7384e6, 6: 7.9426e6, 7: 8.0438e6, 8: 8.1383e6}


def test_neighbour_is_run_when_the_offset_makes_it_nearer():
    asked = []

    def final_frequency(code):
        asked.append(code)
        return {6: 7.978e6}[code]

    assert trim.refine(FF_HOT_SEARCH, 7, 8.0805e6, final_frequency) == 6
    assert asked == [6]


def test_no_extra_run_when_the_choice_stands():
    asked = []
    assert trim.refine(FF_HOT_SEARCH, 7, 8.0470e6, asked.append) == 7
    assert asked == []


def test_code_is_kept_when_the_neighbour_reads_further():
    assert trim.refine(FF_HOT_SEARCH, 7, 8.0805e6, lambda code: 7.90e6) == 7


# The ss_cold trim of the CI run of commit 52526f4 (an earlier session's, not
# landed): its search runs passed code 105 by and kept 104 at 0.318%, where
# the final run of 105 in the CI run of commit 61190ab read 8.0079 MHz. The search figure of 105 here is made up, a
# step above that of 104.

SS_COLD_SEARCH = {64: 6.6167e6, 96: 7.7398e6, 112: 8.2513e6, 104: 8.0031e6,
                  100: 7.8771e6, 102: 7.9441e6, 103: 7.9775e6}


def test_neighbour_passed_by_gets_a_search_run():
    searched, asked = [], []

    def search_frequency(code):
        searched.append(code)
        return {105: 8.0365e6}[code]

    def final_frequency(code):
        asked.append(code)
        return {105: 8.0079e6}[code]

    measured = dict(SS_COLD_SEARCH)
    assert trim.refine(measured, 104, 7.9745e6, final_frequency, search_frequency) == 105
    assert searched == [105] and asked == [105]


def test_no_search_run_when_the_neighbour_was_searched():
    searched = []
    measured = dict(SS_COLD_SEARCH)
    assert trim.refine(measured, 103, 8.0100e6, lambda code: 7.90e6, searched.append) == 103
    assert searched == []
