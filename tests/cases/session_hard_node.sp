session probe with a node that defeats the DC operating point
iref 0 out 10.4e-6
vamm out 0 0
.option gminsteps=0 srcsteps=0
vhard hard_a 0 1
rhard hard_a hard_x 1k
bhard hard_x 0 i=1m*(tanh(1e4*(v(hard_x)-0.5))+1)
chard hard_x 0 1p
.end
