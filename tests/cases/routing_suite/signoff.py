import json
import os
import sys
import tomllib
from pathlib import Path

# SUITE_SIGNOFF: pass, fail CELL, drop CELL, error, none or garbled
arguments = sys.argv[1:]
config = Path(arguments[1])
run = next(word.split("=", 1)[1] for word in arguments if word.startswith("run="))
name = tomllib.loads(config.read_text()).get("name", config.stem)
cells = tomllib.loads((Path(run) / "signoff_cells.toml").read_text())["library"]["cells"]
action = os.environ.get("SUITE_SIGNOFF", "pass").split()
report = Path("build") / "signoff" / name / "report.json"
report.parent.mkdir(parents=True, exist_ok=True)
if report.exists():
    report.unlink()

if action[0] == "none":
    sys.exit(1)
if action[0] == "garbled":
    report.write_text('{"verdict": "PARTIAL", "checks": {"drc": ')
    sys.exit(0)
if action[0] == "error":
    report.write_text(json.dumps({"verdict": "ERROR", "checks": {}}))
    print("SIGNOFF ERROR: nokit is not a kit")
    sys.exit(2)

failing = action[1] if action[0] == "fail" else None
dropped = action[1] if action[0] == "drop" else None
checks = {}
for check in ("drc", "lvs"):
    items = [{"name": cell, "status": "fail" if cell == failing else "pass",
              "text": "M1.b: 1 marker" if cell == failing else "no violation"} for cell in cells if cell != dropped]
    checks[check] = {"status": "fail" if failing else "pass", "items": items}
checks["abutment"] = {"status": "pass", "items": [{"name": "rows_2.94um", "status": "pass", "text": "no violation"}]}
report.write_text(json.dumps({"verdict": "FAIL" if failing else "PARTIAL", "checks": checks}))
sys.exit(1 if failing else 0)
