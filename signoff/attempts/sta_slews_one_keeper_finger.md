# Slew run attempt 2: one keeper finger

Change: each keeper of both cells keeps one of its two fingers, 0.495 um in dcvs_xor2_1 and 0.42 um in dcvs_ao21_1. The trees and output inverters stay as drawn.

Run: the extracted netlists of commit 1427d31 with the second finger of each keeper left out, characterised by `tclsh char/characterise.tcl -no-extract` in a scratch copy of the project, and judged by both runs of benches/sta.tcl of commit be07607 on the Liberty of that copy.

| cell | corner | slew run late | slew run early | centre run late | centre run early |
|---|---|---|---|---|---|
| dcvs_xor2_1 | tt_025C_1v80 | 104.6% | 95.7% | 102.7% | 96.9% |
| dcvs_xor2_1 | ss_100C_1v60 | 104.9% | 95.6% | 103.3% | 97.4% |
| dcvs_xor2_1 | ff_n40C_1v95 | 103.9% | 96.0% | 102.7% | 96.7% |
| dcvs_ao21_1 | tt_025C_1v80 | 106.0% | 96.8% | 98.9% | 96.9% |
| dcvs_ao21_1 | ss_100C_1v60 | 103.6% | 96.9% | 99.7% | 96.6% |
| dcvs_ao21_1 | ff_n40C_1v95 | 105.4% | 96.9% | 98.3% | 97.0% |

The greatest cell_rise or cell_fall of the tt_025C_1v80 Liberty at 0.2819 ns and 7.1 fF rose from 334.0 to 392.7 ps for dcvs_xor2_1 and from 347.8 to 414.7 ps for dcvs_ao21_1.

Outcome: failed. dcvs_ao21_1 still misses the late bound at tt_025C_1v80 and ff_n40C_1v95, and both cells are 18% and 19% slower, where the compare delay rows of the drawn cells have 0.5% and 3.3% to spare.
