Demwake wake: from power-down, en, the clocks and iref start together at 1 us
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* ENABLE AND BIAS CURRENT FROM 1 US
* d_cosim holds pd low for the operating point, so iref flows there too and stops 20 ns after pd has
* risen. With iref off at the operating point the unbiased circuit did not converge at tt.
ven en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
iiref 0 iref pwl(0 10u 20n 10u 20.5n 0 1u 0 1.0005u 10u)

* The clocks start with en (bench/wake.inc).
.param clocks=1u
.csparam stop=11u
.include bench/wake.inc
.end
