"""Command bench sequencer_flow: rtl/sequencer.sv through the stock OpenROAD flow by flow/run.sh,
afresh in $SIGNOFF_DIR, and its figures from measure/flow.py.

route_violations counts the detailed router's DRC markers and the nets that its antenna check
still finds after routing. power_uw is the flow's own report_power total at the fast corner
(ff, 1.95 V, -40 C, the higher of the two), at 5 MHz with OpenSTA's default activity: 0.1
transitions a clock period on the inputs rst_n and test_req, propagated through the logic.
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import flow  # noqa: E402

MINUTES = 28


def fail(reason):
    print(f"sequencer_flow: {reason}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        fail("SIGNOFF_DIR is not set")
    work = os.path.join(os.path.abspath(folder), "flow")
    log = os.path.join(os.path.abspath(folder), "flow.log")

    # nothing from an earlier run may stand in for this one
    shutil.rmtree(work, ignore_errors=True)
    if os.path.exists(work):
        fail(f"{work} could not be emptied")

    try:
        with open(log, "w", encoding="utf-8") as stream:
            done = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        fail(f"the flow took over {MINUTES} minutes, see {log}")
    except OSError as error:
        fail(f"the flow did not start: {error}")
    if done.returncode != 0:
        with open(log, encoding="utf-8", errors="replace") as stream:
            tail = [line.rstrip() for line in stream if line.strip()][-5:]
        fail(f"the flow failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))

    try:
        found = flow.figures(work)
    except flow.FlowError as error:
        fail(str(error))
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"power_uw = {found['power_uw']:.2f}")


if __name__ == "__main__":
    main()
