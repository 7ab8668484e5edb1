devices = 2
passives = 0
