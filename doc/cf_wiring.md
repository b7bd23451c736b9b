# Undershoot with wiring across Cf

Written by tools/cf_wiring.py (`make cf-wiring`) on 2026-12-23, from the commit 2026-12-23 ba5588c with uncommitted changes, on the schematic core (the netlist is changed) at tt. Figures are listed for 200 pA and 1 nA in that order; the specification's limit on undershoot is 2 % of peak.

| netlist | undershoot_pct | tail_pct | note |
|---|---|---|---|
| schematic | 7.6433e-05, 2.8976e-05 | 0.12666, 0.086033 |  |
| 1 fF across Cf | 0.00010684, 8.4311e-05 | 0.22791, 0.07744 |  |
