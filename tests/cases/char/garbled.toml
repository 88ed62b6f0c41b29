[[corner]]
name = "typ"
process = "tt"
vdd = 1.2V
temp = 25
