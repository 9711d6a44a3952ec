# Test case: a limits file with no [[corner]] table
kind = "cells"
kit = "sky130"
