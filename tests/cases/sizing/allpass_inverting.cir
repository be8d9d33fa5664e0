First-order all-pass, T = (s - a)/(s + a) with a = 1e7 rad/s

* low-pass a/(s + a) from R and C
VIN in 0 dc 0 ac 1
R1 in lowpass 1k
C1 lowpass 0 100p

* subtract twice the low-pass from the input
ELOW twice 0 lowpass 0 -2
EOUT out twice in 0 1

.control
set filetype=binary
ac dec 60 1k 200meg
write allpass.raw v(out) v(in)
.endc
.end
