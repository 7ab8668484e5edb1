# the array alone, in its substrate ring
devices = 0
passives = 8
