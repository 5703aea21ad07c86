rc divider at half the supply
v1 a 0 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1n
.end
