#!/usr/bin/env bash
# Deliberate test bug, planted by signoff's faults check in a copy of the project: never run it on the product.
# It lists INVx1_ASAP7_75t_R as left out at ss (a qcrit: row in the copy's pending list) and lowers INVx1's
# written Qcrit of state s0 at tt by 10 %. A cell left out at one corner is still judged at the corners where
# it is written, so spec:qcrit_confirm must fail at tt.
set -euo pipefail
echo "qcrit:INVx1_ASAP7_75t_R/ss  deliberate test bug: listed so that only tt and ff carry its entries" >> signoff/pending
python3 - <<'PY'
import glob, re
path = glob.glob("build/ci/lib/tt/*.lib")[0]
text = open(path).read()
start = text.index("cell (INVx1_ASAP7_75t_R)")
group = text.index("nequa_qcrit (s0)", start)
m = re.compile(r'qcrit_fc : "([^"]*)"').search(text, group)
low = ", ".join(f"{0.9 * float(v):.6g}" for v in m.group(1).split(","))
open(path, "w").write(text[:m.start(1)] + low + text[m.end(1):])
PY
