# Slew run attempt 3: low-threshold tree nfets

Change: every tree nfet of both cells is nfet_01v8_lvt at its drawn size. The keepers and output inverters stay as drawn.

Run: the extracted netlists of commit 1427d31 with the model of each tree nfet changed, characterised by `tclsh char/characterise.tcl -no-extract` in a scratch copy of the project, and judged by both runs of benches/sta.tcl of commit be07607 on the Liberty of that copy.

| cell | corner | slew run late | slew run early | centre run late | centre run early |
|---|---|---|---|---|---|
| dcvs_xor2_1 | tt_025C_1v80 | 104.7% | 94.0% | 102.5% | 96.7% |
| dcvs_xor2_1 | ss_100C_1v60 | 105.5% | 93.2% | 102.4% | 96.0% |
| dcvs_xor2_1 | ff_n40C_1v95 | 104.3% | 91.2% | 102.8% | 97.5% |
| dcvs_ao21_1 | tt_025C_1v80 | 108.7% | 95.5% | 99.1% | 96.8% |
| dcvs_ao21_1 | ss_100C_1v60 | 106.3% | 95.4% | 99.8% | 96.5% |
| dcvs_ao21_1 | ff_n40C_1v95 | 101.8% | 96.0% | 99.1% | 97.2% |

Outcome: failed. dcvs_ao21_1 misses the late bound by as much as the drawn cell at tt_025C_1v80, and dcvs_xor2_1 falls further under the early bound at ff_n40C_1v95.
