* a negative resistor
R1 a b -5
