# Locked swing case: a row with no corners
#
# The VOH row names no corners.

[[spec]]
name = "vol_tt"
figure = "gdiswing.vol_v"
max = 0.75
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_tt"
figure = "gdiswing.voh_v"
min = 1.07
unit = "V"
