steps probe with a node that defeats the DC operating point
* a 10.4 uA source stepped by the ideal trim law and read back through a zero-volt ammeter
iref 0 out 10.4e-6
vamm out 0 0
.option gminsteps=0 srcsteps=0
vhard hard_a 0 1
rhard hard_a hard_x 1k
bhard hard_x 0 i=1m*(tanh(1e4*(v(hard_x)-0.5))+1)
chard hard_x 0 1p
.control
let k = -16
while k < 16
  let level = 10.4e-6 * (1 + k / 64)
  alter iref dc = $&level
  op
  let iout = i(vamm)
  echo steps_point $&k $&iout
  let k = k + 1
end
echo tektrim_end
.endc
.end
