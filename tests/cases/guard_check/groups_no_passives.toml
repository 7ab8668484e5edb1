devices = 1
