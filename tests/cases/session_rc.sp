* RC low pass stepped once, for the ngspice session tests
.param r=1k
vin in 0 pwl(0 0 10p 0 11p 1)
r1 in out {r}
c1 out 0 1p
.end
