# the mirror row and the cascode row, in the substrate ring
devices = 2
passives = 0
