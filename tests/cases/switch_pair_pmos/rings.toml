# the pair is one group in its well ring, inside the outer ring
devices = 2
passives = 0
