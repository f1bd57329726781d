* unbalanced bridge from a to b: 1 and 2 ohm on one side, 2 and 1 on the other, 1 ohm across,
* which is 7/5 ohm between a and b
R1 a c 1
R2 a d 2
R3 c b 2
R4 d b 1
R5 c d 1
