[[corner]]
name = "typ"
process
vdd = 1.2
temp = 25
