# A third corner that names the Liberty of the slow corner

kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/snarl__tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
lib = ["build/lib/snarl__ss_100C_1v60.lib"]

[[corner]]
name = "tt_100C_1v80"
process = "tt"
vdd = 1.8
temp = 100
lib = ["build/lib/snarl__ss_100C_1v60.lib"]
