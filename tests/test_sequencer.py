import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_row_decisions_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "rows.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sequencer.sv"),
                    str(ROOT / "tb" / "sequencer_rows_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    print(text)
    tally = re.search(r"^(\d+) passed, (\d+) failed$", text, re.M)
    assert tally, "the row bench printed no tally"
    assert int(tally[2]) == 0 and int(tally[1]) == 12
