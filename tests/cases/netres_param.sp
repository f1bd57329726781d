* a resistor given as a parameter expression rather than a value
R1 a b r={rload}
