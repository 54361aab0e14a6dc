# Limits with a corner line that is not key = value
kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd 1.8
temp = 25
