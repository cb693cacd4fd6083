# Comparison of the test libraries in this folder

points = [[0.0186, 0.001], [0.3294, 0.0648], [1.263, 0.18]]

[kit_check]
bound = 1.3
order_band = 0.05

[[pair]]
egret = "egret_inv_x1"
kit = "sg13g2_inv_1"

[[pair]]
egret = "egret_buf_x2"
kit = "sg13g2_buf_2"

[[corner]]
name = "tt"
egret = "tests/cases/liberty/egret_tt.lib"
kit_measured = "tests/cases/liberty/kit_tt.lib"
kit_shipped = "tests/cases/liberty/kit_shipped_tt.lib"
