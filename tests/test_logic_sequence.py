import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequence_with_behavioural_divider(tmp_path):
    # Lock at every N, trims, self-test, loss and relock, hops, cal_fail and the race threshold.
    sources = [ROOT / "tests" / "cases" / "logic_smoke_tb.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    image = tmp_path / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    counts = re.findall(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert counts == ["0"], done.stdout[-2000:]
