ISAVO stability measurement test -- the loop runs codes 0 and 512 only
* expect: no figures

.param code=0 oen=1 worst=0
* second pole: switch closed 1 MHz at the worst code, else 2 MHz; open 1.5 MHz and 3 MHz
.param f2 = {oen > 0.5 ? (abs(code - worst) < 0.5 ? 1meg : 2meg) : (abs(code - worst) < 0.5 ? 1.5meg : 3meg)}
.param a0 = 1000

* the loop, brought out as isavo_buf's pins fb and fbg
.subckt loopbuf vss fb fbg
* gate side: 4 pF, part of the fb node's second pole
cg fbg vss 4p
* inverting unity stage, pole 20 MHz
g0 n0 vss fbg vss 1m
r0 n0 vss 1k
c0 n0 vss {1/(6.283185307*1k*20meg)}
* gain a0/10, pole 1 kHz
g1 vss n1 n0 vss {a0/10/1meg}
r1 n1 vss 1meg
c1 n1 vss {1/(6.283185307*1meg*1k)}
* gain 10 into fb, pole f2 with cg
g2 vss fb n1 vss 1m
r2 fb vss 10k
c2 fb vss {1/(6.283185307*10k*f2) - 4p}
.ends loopbuf

.subckt dut vss fb fbg
vvo vo vss {2*(0.1 + 0.7*code/1024)}
xbuf vss fb fbg loopbuf
.ends dut

* broken as the stability bench breaks it: Vstb from fb to fbg, Istb from 0 into fbg
xdut 0 fb fbg dut
vstb fb fbg dc 0 ac 0
istb 0 fbg dc 0 ac 0

.control
set num_threads=1
foreach state 1 0
  foreach c 0 512
    alterparam code=$c
    alterparam oen=$state
    reset
    op
    set oplot = $curplot
    alter @vstb[acmag] = 1
    alter @istb[acmag] = 0
    ac dec 20 0.1 1g
    set vplot = $curplot
    alter @vstb[acmag] = 0
    alter @istb[acmag] = 1
    ac dec 20 0.1 1g
    .include ../../benches/meas/stability_pair.meas
    destroy all
  end
end
.endc
.include ../../benches/meas/stability.meas
.end
