Demwake wake with the clocks stopped: en and iref rise at 1 us, the clocks start at 3 us
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* ENABLE AND BIAS CURRENT
ven en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
iiref 0 iref pwl(0 10u 20n 10u 20.5n 0 1u 0 1.0005u 10u)

* The clocks start 2 us after en (bench/wake.inc).
.param clocks=3u
.csparam stop=13u
.include bench/wake.inc
.end
