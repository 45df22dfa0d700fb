Demwake wake restart: en falls for two cycles in the middle of the reset and rises again
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* ENABLE AND BIAS CURRENT
* As in the wake deck, with en low again from 2.6 to 3.0 us, after pd has fallen and while rst holds the
* integrators. The clocks and iref keep running.
ven en_s 0 pwl(0 0 1u 0 1.0005u {vddd} 2.6u {vddd} 2.6005u 0 3u 0 3.0005u {vddd})
iiref 0 iref pwl(0 10u 20n 10u 20.5n 0 1u 0 1.0005u 10u)

* The clocks start with the first rise of en (bench/wake.inc).
.param clocks=1u
.csparam stop=13u
.include bench/wake.inc
.end
