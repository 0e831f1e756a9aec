# A corner whose supply has an exponent

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8e0
temp = 25
lib = ["build/lib/snarl__tt_025C_1v80.lib"]
