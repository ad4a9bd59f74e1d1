steps probe that alters a source it does not have
* a 10.4 uA source stepped by the ideal trim law and read back through a zero-volt ammeter
iref 0 out 10.4e-6
vamm out 0 0
.control
let k = -16
while k < 16
  let level = 10.4e-6 * (1 + k / 64)
  alter iref dc = $&level
  alter ibias dc = $&level
  op
  let iout = i(vamm)
  echo steps_point $&k $&iout
  let k = k + 1
end
echo tektrim_end
.endc
.end
