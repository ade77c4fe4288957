# ============================================================
# test_mutations.py  deliberate test bugs each fail a test
# ============================================================
# Each patch in tests/mutations/ is applied to a copy of the project, never to the project itself, and the
# test file named for it is run on that copy. The mutation counts as caught only when that file's run ends
# with failed tests (exit 1) and the named test is among them; a copy that no longer imports or collects
# (exit 2 or more) is not a catch.
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "mutations"
HEADER = "Deliberate test bug:"
SKIP = shutil.ignore_patterns(".git", ".venv", "build", "spec", "__pycache__", ".pytest_cache", "mutations")

# ------------------------------------------------------------
# patch, test file, the test that must fail
# ------------------------------------------------------------
MUTATIONS = {
    "drift_doubled":                 ("tests/test_post.py",  "test_drift_of_a_rising_line"),
    "drift_state_check_off":         ("tests/test_post.py",  "test_drift_false_state_at_one_end_fails"),
    "drift_walk_unreversed":         ("tests/test_post.py",  "test_drift_of_a_rising_line"),
    "loop_gain_doubled":             ("tests/test_post.py",  "test_loop_known_three_pole_margins"),
    "loop_gain_sign_swapped":        ("tests/test_post.py",  "test_loop_positive_feedback_is_refused"),
    "model_buffer_noise_doubled":    ("tests/test_model.py", "test_known_noise"),
    "model_drift_from_macro":        ("tests/test_model.py", "test_known_drift"),
    "model_h_buf_sign":              ("tests/test_model.py", "test_known_psrr_error"),
    "model_r0_tempco_dropped":       ("tests/test_model.py", "test_known_drift"),
    "model_r1_from_branch_a":        ("tests/test_model.py", "test_known_output_at_27c"),
    "model_r3_from_branch_a":        ("tests/test_model.py", "test_known_output_at_27c"),
    "model_r3_term_doubled":         ("tests/test_model.py", "test_known_output_at_27c"),
    "model_r3_term_sign_swapped":    ("tests/test_model.py", "test_known_output_at_27c"),
    "model_r_tap_inverted":          ("tests/test_model.py", "test_known_output_at_27c"),
    "model_transfer_from_macro":     ("tests/test_model.py", "test_known_psrr_error"),
    "offset_doubled":                ("tests/test_post.py",  "test_offset_value_and_sign"),
    "offset_sign_flipped":           ("tests/test_post.py",  "test_offset_value_and_sign"),
    "psrr_transfer_doubled":         ("tests/test_post.py",  "test_psrr_known_transfer"),
    "psrr_transfer_inverted":        ("tests/test_post.py",  "test_psrr_known_transfer"),
    "startup_band_2pct":             ("tests/test_post.py",  "test_startup_time_of_a_known_exponential"),
    "startup_fall_doubled":          ("tests/test_post.py",  "test_startup_fall_of_a_known_notch"),
    "startup_lead_sign_swapped":     ("tests/test_post.py",  "test_startup_fall_and_lead_of_a_hand_written_case"),
    "supply_step_doubled":           ("tests/test_post.py",  "test_supply_step_hand_written_kicks"),
    "trim_deck_farthest_code":       ("tests/test_trim.py",  "test_search_deck_holds_what_search_asks_for"),
    "trim_error_twice_target":       ("tests/test_trim.py",  "test_worst_at_the_high_supply"),
    "trim_fallback_false_state_off": ("tests/test_trim.py",  "test_a_false_state_in_a_dc_solve_fails"),
    "trim_farthest_code":            ("tests/test_trim.py",  "test_nearest_of_unequal_near_misses"),
    "trim_hold_false_state_off":     ("tests/test_trim.py",  "test_holds_of_a_false_state_fail"),
    "trim_monotonic_check_off":      ("tests/test_trim.py",  "test_steps_of_a_falling_code_fail"),
    "trim_pin_inverted":             ("tests/test_post.py",  "test_trim_pin_known_capacitance"),
    "trim_signed_pick":              ("tests/test_trim.py",  "test_nearest_of_unequal_near_misses"),
    "trim_walk_false_state_off":     ("tests/test_trim.py",  "test_walk_point_in_a_false_state_fails"),
    "trim_walk_release_check_off":   ("tests/test_trim.py",  "test_an_unreleased_start_up_in_a_walk_fails"),
    "trim_walk_steps_doubled":       ("tests/test_trim.py",  "test_steps_of_a_known_curve"),
    "trim_walk_steps_sign_swapped":  ("tests/test_trim.py",  "test_steps_of_a_known_curve"),
    "trim_walk_jump_bound_doubled":  ("tests/test_trim.py",  "test_step_bound_is_2_mv_either_way"),
    "trim_walk_continuity_off":      ("tests/test_trim.py",  "test_a_smooth_walk_passes_and_one_with_a_jump_fails"),
    "trim_walk_seeds_of_1v2":        ("tests/test_trim.py",  "test_bench_trims_to_the_nearest_code"),
    "trim_worst_first":              ("tests/test_trim.py",  "test_worst_at_the_low_supply"),
}

# mutations that no test catches yet, each with its reason; they are run and reported, and fail no build
MISSES: dict[str, str] = {}


def copy_of_project(dst: Path) -> Path:
    shutil.copytree(ROOT, dst, ignore=SKIP)
    return dst


def run_tests(copy: Path, test_file: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf", test_file],
                          cwd=copy, capture_output=True, text=True, timeout=600)


# ------------------------------------------------------------
# the list and the patches agree
# ------------------------------------------------------------
def test_every_patch_is_listed():
    found = {p.stem for p in PATCHES.glob("*.patch")}
    assert found, "no patches in tests/mutations"
    assert found == set(MUTATIONS), f"unlisted: {sorted(found - set(MUTATIONS))}, missing: {sorted(set(MUTATIONS) - found)}"


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_patch_says_it_is_a_test_bug(name):
    first = (PATCHES / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith(HEADER)


def test_unpatched_copy_passes(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    for test_file in sorted({f for f, _ in MUTATIONS.values()}):
        run = run_tests(copy, test_file)
        assert run.returncode == 0, f"{test_file} fails on the unpatched copy:\n{run.stdout[-3000:]}"


# ------------------------------------------------------------
# each mutation fails its test
# ------------------------------------------------------------
@pytest.mark.parametrize("name", [pytest.param(n, marks=pytest.mark.xfail(reason=MISSES[n], strict=False))
                                  if n in MISSES else n for n in sorted(MUTATIONS)])
def test_mutation_is_caught(name, tmp_path):
    test_file, test_name = MUTATIONS[name]
    copy = copy_of_project(tmp_path / "copy")
    applied = subprocess.run(["git", "apply", str(PATCHES / f"{name}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{name} does not apply: {applied.stderr}"

    run = run_tests(copy, test_file)
    assert run.returncode == 1, f"{name}: {test_file} ended with exit {run.returncode}:\n{run.stdout[-3000:]}"
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAILED ")]
    assert any(f"{test_file}::{test_name}" in line for line in failed), \
        f"{name}: {test_name} did not fail; failed: {failed}"
