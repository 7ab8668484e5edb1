# the pair is one group, so only the outer ring is declared
devices = 2
passives = 0
