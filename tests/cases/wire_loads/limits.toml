[[spec]]
name = "deskew_range"
figure = "blocks.deskew_range_ps"
min = 62.5

[[spec]]
name = "deskew_whole_window"
figure = "blocks.deskew_range_ps"
min = 100

[[spec]]
name = "prbs_typical"
figure = "lane.errors"
max = 0
corners = ["tt"]

[[spec]]
name = "deskew_step"
figure = "blocks.deskew_max_step_ps"
max = 4

[[spec]]
name = "training_fast"
figure = "blocks.training_ns"
max = 2000
stretch = true
