import pathlib
import subprocess

import logic_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_model_checks_fire_on_each_broken_rule(tmp_path):
    image = tmp_path / "checks.vvp"
    sources = [ROOT / "model" / "bocquad_model_params.sv", ROOT / "model" / "bocquad_model_checks.sv",
               ROOT / "tests" / "cases" / "model_checks_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_checks_tb", "-o", str(image)]
                   + [str(path) for path in sources], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    counts = {}
    for line in output.splitlines():
        if line.startswith("observed ") and line.strip() != "observed end":
            name, value = line[len("observed "):].split(" = ")
            counts[name] = int(value)
    assert "observed end" in output

    quiet = ["unknown_in_reset", "known_after_reset", "flag_at_4p9ps", "band_moved_out_of_lock",
             "vint_high_out_of_lock"]
    loud = ["flag_at_5ps", "flag_at_minus_6ps", "band_moved_in_lock", "vint_high_in_lock",
            "vint_low_in_lock", "unknown_after_reset"]
    assert set(counts) == set(quiet + loud)
    assert all(counts[name] == 0 for name in quiet), counts
    assert all(counts[name] >= 1 for name in loud), counts
    assert counts["flag_at_5ps"] == 1 and counts["band_moved_in_lock"] == 1


def test_bench_sources_put_the_package_first():
    names = [path.name for path in logic_bench.sources()]
    assert names[0] == "bocquad_model_params.sv"
    assert names[-1] == "logic_bench_tb.sv"
