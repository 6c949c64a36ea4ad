[[corner]]
name = "x"
process = "tt"
voltage = 1.8
