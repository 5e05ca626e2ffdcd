#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        sys.exit(f"error: no OpenROAD-flow-scripts Makefile in {flow_home} (FLOW_HOME)")

    # A fresh work folder, so that no report of an older run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"FLOW_HOME={flow_home}",
               "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"error: the flow stopped with exit code {result.returncode}, see {WORK / 'flow.log'}")


if __name__ == "__main__":
    main()
