# Locked swing case: the worst rows last
#
# The rows of swing_worst_first.limits.toml in the other order: the highest VOL and the
# lowest VOH come last.

[[spec]]
name = "vol_narrow"
figure = "gdiswing.vol_v"
max = 0.70
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "vol_wide"
figure = "gdiswing.vol_v"
max = 0.75
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_narrow"
figure = "gdiswing.voh_v"
min = 1.07
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_wide"
figure = "gdiswing.voh_v"
min = 1.00
unit = "V"
corners = ["tt_025C_1v80"]
