import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench  # noqa: E402


def test_every_check_value_of_a_measurement_is_counted_once():
    data = {"constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None,
                             "tables": {"rise_constraint": [[0.1, 0.2], [0.3, 0.4]], "fall_constraint": [[0.5, 0.6], [0.7, 0.8]]}}],
            "min_pulse_width": [{"pin": "CLK", "timing_type": "min_pulse_width", "tables": {"rise_constraint": [0.9, 1.0, 1.1]}}]}
    found = bench.entries(data)
    assert len(found) == 11
    assert (("D", "CLK", "setup_rising", None, "fall_constraint"), (1, 0), 0.7) in found
    assert (("CLK", None, "min_pulse_width", None, "rise_constraint"), (2, 0), 1.1) in found
    assert bench.entries({"timing": []}) == []


def test_a_report_names_no_folder_of_the_machine():
    assert bench.local("tools/bench.py --build /abs/path/lib5 --out /abs/x.md -j 2") == \
        "tools/bench.py --build lib5 --out x.md -j 2"
