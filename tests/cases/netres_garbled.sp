* a resistor value that is no number
R1 a b 1x5
