# the mirror row, in the substrate ring
devices = 1
passives = 0
