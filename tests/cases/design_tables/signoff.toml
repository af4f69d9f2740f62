# the limits of the rows that the tables print
[[spec]]
name = "switch_ron_ohm"
max = 3.5

[[spec]]
name = "switch_cdvdd_ff"
min = 395.0
max = 545.0

[[spec]]
name = "switch_cd0_ff"
max = 620.0

[[spec]]
name = "output_pout_dbm"
min = 5

[[spec]]
name = "output_vds_peak_v"
max = 3.0

[[spec]]
name = "output_feed_l_nh"
min = 3.92
max = 4.08

[[spec]]
name = "output_feed_q"
min = 12

[[spec]]
name = "output_series_l_nh"
min = 2.94
max = 3.06

[[spec]]
name = "output_series_q"
min = 12
