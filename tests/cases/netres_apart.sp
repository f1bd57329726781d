* two nets with no resistor between them
R1 a b 10
R2 c d 10
