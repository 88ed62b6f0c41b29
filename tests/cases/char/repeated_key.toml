[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
vdd = 1.08
temp = 25
