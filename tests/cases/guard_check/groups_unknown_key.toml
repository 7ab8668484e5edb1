devices = 1
passives = 0
rings = 2
