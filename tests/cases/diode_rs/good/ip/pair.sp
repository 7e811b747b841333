* test input: two arms under one parent
.subckt pair a b c g1 g2 vdd vss
xone a b g1 vdd vss arm
xtwo b c g2 vdd vss arm
.ends pair
