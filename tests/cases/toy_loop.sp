* two-stage loop of known gain for the double-injection method
.param gm1=1m r1=100k c1=10p gm2=2m r2=10k c2=1p r3=50k c3=2p
g1 0 n1 forward 0 {gm1}
rl1 n1 0 {r1}
cl1 n1 0 {c1}
g2 back 0 n1 0 {gm2}
rl2 back 0 {r2}
cl2 back 0 {c2}
rl3 forward 0 {r3}
cl3 forward 0 {c3}
{% include "double_injection.sp" %}
