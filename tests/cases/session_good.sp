session probe
iref 0 out 10.4e-6
vamm out 0 0
.end
