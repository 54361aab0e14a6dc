# Limits with a corner that has no vdd
kind = "cells"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
temp = 100
