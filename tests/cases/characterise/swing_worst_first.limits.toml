# Locked swing case: the worst rows first
#
# Two rows on each swing figure at tt_025C_1v80: VOL up to 0.75 V, then 0.70 V, and VOH
# from 1.00 V, then 1.07 V. The highest VOL and the lowest VOH come first.

[[spec]]
name = "vol_wide"
figure = "gdiswing.vol_v"
max = 0.75
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "vol_narrow"
figure = "gdiswing.vol_v"
max = 0.70
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_wide"
figure = "gdiswing.voh_v"
min = 1.00
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_narrow"
figure = "gdiswing.voh_v"
min = 1.07
unit = "V"
corners = ["tt_025C_1v80"]
