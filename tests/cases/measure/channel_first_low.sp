Channel measure: first amplify phase after ready 5% under the PTAT level
.option num_threads=1
.param vdd=1.8
.csparam vhalf={vdd/2}

* supply loaded by 200 uA, with 100 uA more for 250 ns in period 28 and 300 uA more in period 29
vdd vdd 0 1.8
iload vdd 0 pwl(0 200u 28.1u 200u 28.101u 300u 28.35u 300u 28.351u 200u
+ 29.1u 200u 29.101u 500u 29.35u 500u 29.351u 200u)

ven en 0 pwl(0 0 1u 0 1.002u 1.8)
vphi1 phi1 0 pulse(0 1.8 10n 2n 2n 488n 1u)
vphi2 phi2 0 pulse(0 1.8 510n 2n 2n 488n 1u)
vready ready 0 pwl(0 0 27.030u 0 27.032u 1.8)
vvcm vcm 0 0.45
vtk tk 0 85

* verify level 15.5 uV under vcm, then the first PTAT phase, then 5 uV of drift late in the second
vout out 0 pwl(0 0.55 26.4u 0.55 26.401u 0.4499845 27.4u 0.4499845 27.401u 0.754844364
+ 28.4u 0.754844364 28.401u 0.773130026 28.97u 0.773130026 28.971u 0.773135026)
rout out 0 1meg

* code 128, then 122 from 26 us
vt0 t0 0 pwl(0 0 26u 0 26.001u 0)
rt0 t0 0 1meg
vt1 t1 0 pwl(0 0 26u 0 26.001u 1.8)
rt1 t1 0 1meg
vt2 t2 0 pwl(0 0 26u 0 26.001u 0)
rt2 t2 0 1meg
vt3 t3 0 pwl(0 0 26u 0 26.001u 1.8)
rt3 t3 0 1meg
vt4 t4 0 pwl(0 0 26u 0 26.001u 1.8)
rt4 t4 0 1meg
vt5 t5 0 pwl(0 0 26u 0 26.001u 1.8)
rt5 t5 0 1meg
vt6 t6 0 pwl(0 0 26u 0 26.001u 1.8)
rt6 t6 0 1meg
vt7 t7 0 pwl(0 1.8 26u 1.8 26.001u 0)
rt7 t7 0 1meg

.tran 10n 33u
.control
run
.include ../../../benches/measure/channel.inc
.endc
.end
