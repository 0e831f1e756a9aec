# A corner whose lines end in comments

[[corner]]
name = "tt_025C_1v80"  # typical
process = "tt"
vdd = 1.8 # volts
temp = 25
lib = ["build/lib/snarl__tt_025C_1v80.lib"]
