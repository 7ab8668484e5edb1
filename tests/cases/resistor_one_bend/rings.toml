# the bent resistor alone, in its substrate ring
devices = 0
passives = 1
