#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# configuration and work folder of each sequencer
RUNS = {
    "3t": (ROOT / "flow" / "config.mk", ROOT / "build" / "flow"),
    "shared": (ROOT / "flow" / "shared.mk", ROOT / "build" / "flow_shared"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shared", action="store_true", help="the shared column's sequencer")
    arguments = parser.parse_args()
    config, work = RUNS["shared" if arguments.shared else "3t"]

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        sys.exit(f"error: no OpenROAD-flow-scripts Makefile in {flow_home} (FLOW_HOME)")

    # A fresh work folder, so that no report of an older run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"FLOW_HOME={flow_home}",
               "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"error: the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


if __name__ == "__main__":
    main()
