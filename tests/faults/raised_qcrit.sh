#!/usr/bin/env bash
# Deliberate test bug, planted by signoff's faults check in a copy of the project: never run it on the product.
# It raises INVx1_ASAP7_75t_R's written Qcrit of state s0 at tt by 5 % in the built Liberty, so that a strike of
# 0.98 x the written value flips the node and spec:qcrit_confirm must fail at tt.
set -euo pipefail
python3 - <<'PY'
import glob, re
path = glob.glob("build/ci/lib/tt/*.lib")[0]
text = open(path).read()
start = text.index("cell (INVx1_ASAP7_75t_R)")
group = text.index("nequa_qcrit (s0)", start)
m = re.compile(r'qcrit_fc : "([^"]*)"').search(text, group)
high = ", ".join(f"{1.05 * float(v):.6g}" for v in m.group(1).split(","))
open(path, "w").write(text[:m.start(1)] + high + text[m.end(1):])
PY
