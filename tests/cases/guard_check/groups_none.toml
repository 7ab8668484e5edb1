# one device and no declared group
devices = 1
passives = 0
