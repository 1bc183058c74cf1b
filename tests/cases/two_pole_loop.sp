* Two-pole loop for the Tian probe

* Stage one, gm into R and C
g1 0 first fba 0 1m
r1 first 0 100k
c1 first 0 15.9155p

* Stage two, buffered pole
e2 second 0 first 0 -1
r2 second last 1k
c2 last 0 159.155p

* Return through a divider, loaded by the input
rin fba 0 1meg
vprobe fba last dc 0 ac 0
iprobe 0 fba dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vprobe ac = 1
ac dec 100 1k 10g
wrdata two_pole_voltage.dat v(fba) v(last)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 1k 10g
wrdata two_pole_current.dat i(vprobe)
.endc
.end
