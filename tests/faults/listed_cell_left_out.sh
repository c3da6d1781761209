#!/usr/bin/env bash
# Deliberate test bug, planted by signoff's faults check in a copy of the project: never run it on the product.
# It lists INVx1_ASAP7_75t_R as left out at ss (a qcrit: row in the copy's pending list, with no
# spec:qcrit_left_out row) and drops its Qcrit groups from the ss Liberty, as the build does when a search fails.
# The listed cell must still be counted, so spec:qcrit_left_out must fail at ss.
set -euo pipefail
echo "qcrit:INVx1_ASAP7_75t_R/ss  deliberate test bug: listed as left out" >> signoff/pending
python3 - <<'PY'
import glob, re
path = glob.glob("build/ci/lib/ss/*.lib")[0]
text = open(path).read()
start = text.index("cell (INVx1_ASAP7_75t_R)")
end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
cell = re.sub(r"    nequa_qcrit \(\w+\) \{.*?\n    \}\n", "", text[start:end], flags=re.S)
open(path, "w").write(text[:start] + cell + text[end:])
PY
