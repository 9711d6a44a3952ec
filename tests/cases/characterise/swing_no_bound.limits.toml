# Locked swing case: a row with no bound
#
# The VOL row at tt_025C_1v80 gives min where it needs max.

[[spec]]
name = "vol_tt"
figure = "gdiswing.vol_v"
min = 0.75
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_tt"
figure = "gdiswing.voh_v"
min = 1.07
unit = "V"
corners = ["tt_025C_1v80"]
