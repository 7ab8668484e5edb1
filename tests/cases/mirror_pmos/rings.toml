# the mirror row in its well ring, inside the substrate ring
devices = 1
passives = 0
