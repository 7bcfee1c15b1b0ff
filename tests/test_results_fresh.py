"""Every committed result against the current build"""

import pathlib

import pytest

from cesura import results

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Results that make characterise commits; others may be added beside them
EXPECTED = {"tgate", "mismatch", "capmismatch", "ota", "reset_offset", "benchcheck"}

COMMITTED = sorted((ROOT / results.FOLDER).glob("*.json"))


def test_every_expected_result_is_committed():
    found = {path.stem for path in COMMITTED}
    print(f"{results.FOLDER}: {', '.join(sorted(found)) or 'nothing'}")
    missing = sorted(EXPECTED - found)
    assert not missing, f"no committed result {', '.join(missing)}: run 'make characterise'"


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_result_matches_its_inputs(path):
    try:
        data = results.read(path)
    except results.ResultError as error:
        pytest.fail(f"{path.stem}: {error}")
    found = results.stale(data, root=ROOT)
    print(f"{path.stem}: {len(data['inputs'])} inputs, {len(found)} stale")
    if found:
        listed = "; ".join(f"{name} {reason}" for name, reason in sorted(found.items()))
        pytest.fail(f"{path.stem} is stale ({listed}): refresh with '{data['command']}' "
                    f"after 'make cells', and commit {path.relative_to(ROOT)}")
