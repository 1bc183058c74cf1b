* Bilateral loop for the Tian probe

* Amplifier, gm into RL and CL
g1 out 0 fba 0 1m
rl out 0 100k
cl out 0 10p

* Feedback resistor, which conducts both ways
rf out ret 100k

* Input resistance, on the return side of the probe
rin fba 0 100k
vprobe fba ret dc 0 ac 0
iprobe 0 fba dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vprobe ac = 1
ac dec 100 1k 1g
wrdata bilateral_voltage.dat v(fba) v(ret)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 1k 1g
wrdata bilateral_current.dat i(vprobe)
.endc
.end
