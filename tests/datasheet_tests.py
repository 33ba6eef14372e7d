import sys
import tempfile
from pathlib import Path

from run_tests import ROOT, near, test

sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet  # noqa: E402


def run_folder(logs):
    place = Path(tempfile.mkdtemp(prefix="uvmon_datasheet_"))
    for name, text in logs.items():
        (place / "spec" / "model" / name).mkdir(parents=True)
        (place / "spec" / "model" / name / "command.log").write_text(text)
    return place


@test
def mismatch_summary_of_known_samples_in_both_orders():
    for first, second in ((0.940, 0.960), (0.960, 0.940)):
        place = run_folder({"tt_sample_1": f"vth_code16_v = {first}\nhysteresis_mv = 13\n",
                            "tt_sample_2": f"vth_code16_v = {second}\nhysteresis_mv = 15\n",
                            "tt_sample_3": "bench failed: ngspice reported 1 error lines\n"})
        values, failed = plot_datasheet.sample_figures(place, "model", ["vth_code16_v", "hysteresis_mv"])
        assert failed == ["tt_sample_3"], failed
        least, greatest, mean, sigma = plot_datasheet.statistics(values["vth_code16_v"])
        near(least, 0.940, 1e-12)
        near(greatest, 0.960, 1e-12)
        near(mean, 0.950, 1e-12)
        near(sigma, 0.02 / 2 ** 0.5, 1e-12)


@test
def mismatch_summary_refuses_no_samples_and_one_value():
    try:
        plot_datasheet.sample_figures(run_folder({}), "model", ["vth_code16_v"])
    except SystemExit:
        pass
    else:
        raise AssertionError("a folder with no samples passed")
    try:
        plot_datasheet.statistics([0.95])
    except SystemExit:
        pass
    else:
        raise AssertionError("one value gave a sigma")
