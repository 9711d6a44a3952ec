# Test case: a limits file whose second corner gives its supply with a unit
kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = "1.60 V"
temp = 100
