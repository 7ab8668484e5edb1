# the reference block, the output row and its cascode row, in the substrate ring
devices = 3
passives = 0
