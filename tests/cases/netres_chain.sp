* 1k, a zero-ohm joint and 2k in series from a to b, with a dead end off the joint and a
* continuation line; 3 kohm between a and b
.subckt chain a b
Ra a m 1k
Rjoint m n
+ 0
Rb n b 2k
Rend n x 5meg
C1 a b 1p
.ends
