devices = 1
[[group]
name = "left"
