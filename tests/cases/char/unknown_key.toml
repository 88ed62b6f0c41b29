[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
params = {vddio = 3.0}
