import json
import os
import sys

# answer chosen by AGREEMENT_CPSAT_<cell>, else by AGREEMENT_CPSAT
problem = json.loads(open(sys.argv[1]).read())
name = problem["cell"]
answer = os.environ.get(f"AGREEMENT_CPSAT_{name}", os.environ.get("AGREEMENT_CPSAT", "sites 4")).split()
line = "{}: minimum {} sites ({} nm), CP-SAT {}, deterministic time 0.0120, 0.050 s"

if answer[0] == "sites":
    print(line.format(name, answer[1], int(answer[1]) * 480, "OPTIMAL"))
elif answer[0] == "exit":
    print(f"cpsat_place: {name}: no model", file=sys.stderr)
    sys.exit(int(answer[1]))
elif answer[0] == "stopped":
    print(f"cpsat_place: {name}: CP-SAT {answer[1]} at deterministic time 30.0010 (limit 30, at most 26 sites)",
          file=sys.stderr)
    sys.exit(1)
elif answer[0] == "status":
    print(line.format(name, 4, 1920, answer[1]))
elif answer[0] == "garbled":
    print(f"{name}: minimum 4 sites, CP-SAT OPTIMAL, deterministic time 0.0120, 0.050 s")
elif answer[0] == "silent":
    pass
elif answer[0] == "twice":
    print(line.format(name, 4, 1920, "OPTIMAL"))
    print(line.format(name, 5, 2400, "OPTIMAL"))
elif answer[0] == "rename":
    print(line.format(answer[1], 4, 1920, "OPTIMAL"))
else:
    print(f"cpsat_place: unknown AGREEMENT_CPSAT '{answer[0]}'", file=sys.stderr)
    sys.exit(2)
