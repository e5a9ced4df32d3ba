[[corner]]
name = "cross_a"
process = "ss"
temp = cold
