# Slew run attempt 1: wider tree nfets

Change: every tree nfet of dcvs_xor2_1 1.5 times as wide, and of dcvs_ao21_1 twice as wide. The output inverters and keepers stay as drawn.

Run: the extracted netlists of commit 1427d31 with each tree nfet's w, ad, as, pd and ps multiplied by the factor, characterised by `tclsh char/characterise.tcl -no-extract` in a scratch copy of the project, and judged by both runs of benches/sta.tcl of commit be07607 on the Liberty of that copy.

| cell | corner | slew run late | slew run early | centre run late | centre run early |
|---|---|---|---|---|---|
| dcvs_xor2_1 | tt_025C_1v80 | 105.1% | 94.7% | 103.6% | 96.9% |
| dcvs_xor2_1 | ss_100C_1v60 | 105.4% | 93.8% | 103.8% | 96.8% |
| dcvs_xor2_1 | ff_n40C_1v95 | 104.4% | 95.7% | 104.5% | 96.5% |
| dcvs_ao21_1 | tt_025C_1v80 | 102.6% | 93.4% | 98.8% | 94.8% |
| dcvs_ao21_1 | ss_100C_1v60 | 104.3% | 92.4% | 99.7% | 94.6% |
| dcvs_ao21_1 | ff_n40C_1v95 | 101.0% | 94.2% | 98.6% | 95.2% |

Outcome: failed. The misses at 1.5 ns go, but those at 10 ps grow, and the early figure of the centre run of dcvs_ao21_1 falls under 95%, a row that the drawn cells meet.
