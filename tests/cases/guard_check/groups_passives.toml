devices = 0
passives = 2
