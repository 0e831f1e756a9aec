# A corner whose name holds a space

[[corner]]
name = "tt 025"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/snarl__tt_025C_1v80.lib"]
