# Test case: a limits file whose corner has no temperature
kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
