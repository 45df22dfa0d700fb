Design review
=============

The architecture was reviewed before any circuit work by reviewers who had only the requirements
and the architecture. They worked failing cases through it by hand and with short runs of the ideal
loop. A second reading of the architecture added S1 and S2, a review of the first whole circuit
added DR11 to DR14, a review of the second plan (NTF zero, chopped OTA1, sleep and wake) added
DR15 to DR21, a review of the power-down rails and the shorter wake-up added DR22 to DR24, and a
review of the plan for 86 dB and for drawing every block added DR25 to DR29. Each finding below was
fixed in the architecture or in the circuit, and each names the test or run that covers it. "Now" means that the
test exists and runs in CI or was run by hand as stated. "Waits" means that the part it needs is not
built yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Each DAC step kicks OTA1's output by about 0.4 V per side before it slews back, so a
       waveform peak of x1 reads about 1.3 Vref against the 0.5 Vref limit.
     - Swing, agreement and common-mode figures use the output sampled at the fall of p1, the x1[n]
       of the loop equations. The kick is printed as headroom figures.
     - Now: the swing bench prints the sampled peak and each side's waveform extremes of OTA1's
       outputs and virtual grounds. A unit test of the sampler puts a 1 Vref spike in p2 over a
       settled 0.3 Vref and expects 0.3. Sampling at the rise of p1 reads 1.0 and fails it.
   * - DR2
     - high
     - At ss_cold a transmission gate is nearly off at mid-supply, so the input switch's time
       constant grows to about 22 ns and the vcm resets leak.
     - Every switch has an R*C budget of 8 ns at ss_cold at the worst voltage it passes. The OTA
       and comparator inputs sit at vcmi = 0.35 V with PMOS pairs, so switches there are NMOS.
     - Now: ``make switches`` runs the switch bench at ss_cold and at ff, 85 C, 1.08 V (results in
       the README). Convert and swing run at ss_cold in every ``signoff run``.
   * - DR3
     - high
     - A whole-circuit run of about 290 cycles takes near 26 minutes of CPU, so fourteen such runs
       overrun signoff's default 30-minute bench limit.
     - Convert, swing and agreement start from the bench's own release of rst after 4 cycles.
       Long benches set ``minutes = 45``.
     - Now: the README records the CPU time per cycle of the first whole-circuit run and the wall
       time of the whole ``signoff run``.
   * - DR4
     - medium
     - With 20 uA of slew current per side, OTA1 at ss_cold with cap wcs leaves only about five
       time constants to settle, which costs 1 to 4 dB of SNDR.
     - OTA1 carries 80 uA (tail 20 uA, B = 3). A settling bench measures the residual at the fall
       of p2, and the model carries it.
     - Now: ``bench/settling.sp`` drives the largest DAC step in both directions at every corner,
       and the row ``ota1_settling`` holds the residual at the fall of p2 to 1e-4 of the step.
       The model carries the residual bound of 1e-4, growing with the step, and the model bench
       prints its SNDR without the settling term (``model.sndr_without_settling_db``) at every corner.
   * - DR5
     - medium
     - Two closed loops with different noise diverge within a few cycles, so a closed-loop rms
       comparison differs by about 3% between equal loops and would fail the 10% row now and then.
     - The model replays the transistor run's u[n] and v[n] through its integrator equations.
     - Now: the swing bench (``model/run.py swing``) replays its own run, the row ``model_agreement``
       at every corner. Tests in
       ``tests/test_model.py`` replay a copy of the model whose sampled x1 is offset by 1e-4 Vref, and
       a copy whose comparator is offset by 1e-4 V and so makes its own bitstream: both read under 1%.
   * - DR6
     - medium
     - In power-down the bench kept sourcing iref into an isolated pin, which ran away until a
       junction took the current.
     - The bias block shunts iref to vss in power-down, and the benches switch iref off while en
       is low.
     - Now: the powerdown bench prints ``idda_ua`` and ``viref``. The wake bench turns iref on with
       en.
   * - DR7
     - medium
     - When en falls and the clocks stop on the same edge, a synchroniser on p1 never sees en low,
       so the circuit stays on through the sleep.
     - en low clears pd, rst, valid and the counter asynchronously. Only the release is
       synchronised.
     - Now: the powerdown bench enters sleep from running with the clocks stopped on the edge on
       which en falls. The self-checking sequencer bench (``bench/seq/seq_tb.sv``, row
       ``seq_bench``) stops the clock on the rising and on the falling edge on which en falls, and
       the planted fault ``tests/faults/seq_sync_clear.patch``, a synchronous clear on en, must fail
       it.
   * - DR8
     - medium
     - In p1 OTA1 drives Cs2 and the summer with beta near 1, so its crossover is about twice that
       of p2 and its phase margin lower.
     - The stability bench measures both phases, and each phase-margin row takes the lower.
     - Now: the stability bench prints both phases of both OTAs at every corner.
   * - DR9
     - medium
     - A PMOS StrongARM, whose outputs reset low, feeding a NAND latch gives d = db = 1 and shorts
       vrefp to vrefn through the DAC.
     - PMOS-input StrongARM at vcmi, tail clocked by p1, and a NOR SR latch.
     - Now: the comparator bench runs at every corner as rows of the project's own configuration:
       decision time after the fall of p1, d's level held over the cycle after each decision, and
       the highest min(d, db).
   * - DR10
     - low
     - The architecture claimed that a linearised prediction with unit quantizer gain reads about 10 dB
       low. It reads 1 to 3 dB low.
     - The claim is removed. The known-answer check uses the quantizer gain measured in the run.
     - Now: ``model_known_answer`` holds ``model_ideal.qnoise_error_db`` to 3 dB, with the quantizer
       gain measured in the run.
   * - S1
     - high
     - If Cs2 passes no charge, x2 stays at 0 and the loop becomes first order. Convert, swing and
       an agreement that compares only x1 all pass, while the SQNR at -6 dBFS falls to about 60 dB.
     - The transistor runs check every counted cycle against x1[n+1] = x1[n] + k1*(u[n] - v[n]),
       x2[n+1] = x2[n] + k2*x1[n] and v[n] = sign(u[n] + c1*x1[n] + c2*x2[n]) outside a small band.
     - Now: ``convert.equation_misses`` and ``swing.equation_misses`` are rows of the project's own
       configuration. Unit tests show that a dead second integrator and a doubled k1 are caught,
       and the planted fault ``tests/faults/cs2_phase_slip.patch``, which clocks Cs2's switch to
       OTA2 on the wrong phase, must fail ``convert_loop_equations``. The swing bench fails on a run
       with any miss, so none of its rows reads a figure from it.
   * - S2
     - high
     - A signed error with only an upper limit passes any large negative error, such as a latch
       stuck low (-1.5 FS) or a model whose noise is 10 dB under the prediction.
     - ``mean_error_fs``, ``qnoise_error_db`` and ``ota1_rms_error_pct`` are absolute values.
     - Now: ``mean_error_fs``, ``qnoise_error_db`` and ``ota1_rms_error_pct`` are absolute, with
       unit tests of errors of both signs (``tests/test_measure.py``, ``tests/test_spectrum.py``,
       ``tests/test_model.py``).
   * - DR11
     - high
     - OTA1's input-referred noise from ``.noise`` was 21.5 to 24.6 uV in the band, mostly from the
       NMOS mirror, against 10 uV in the noise budget. That leaves the 78 dB model row about 0.5 dB
       of margin instead of 3 dB.
     - OTA1 was resized: B = 1 with 45 uA a branch, long mirror devices, a 320/1 um pair and
       296/2.5 um sources, and larger CMFB sense capacitors to keep the common-mode loop fast
       against the sources' gates. ``doc/failures/ota1-flicker-noise.md`` has the attempts.
     - Now: the row ``ota1_noise`` holds ``stability.ota1_noise_uv`` to 10 uV at every corner, an
       estimate from ``.noise``. The model bench prints its SNDR with each noise term removed in
       turn at every corner.
   * - DR12
     - high
     - A whole-circuit run takes about 490 time points a cycle, set by the clock edges, and CI took
       10,600 s of CPU before the model, the agreement run, the drawn OTA1 and the flow, near the
       12,000 s that a 2-core machine allows.
     - The planted circuit faults rerun the 40-cycle loop bench and the model instead of the
       260-cycle convert bench. Relaxed reltol was tried on convert and swing at tt and ss_cold and
       not adopted, since it moved the sampled peaks by up to 8%. The convert and swing benches use trtol = 25 through ``tools/deck.py``, which runs a deck
       again at the default where the relaxed step collapses; it was checked once against the tight
       run (Demwake run time). trtol = 30 was refused, because it moved the swing bench's sampled peak
       at ss_cold by 2.2%.
     - Now: ``.ci/run`` prints the CPU and wall time of the whole test command, and the README
       records them, and the README a table of each bench's CPU at each corner. Benches share no
       results (DR27). The power and powerdown decks run at the relaxed tolerances, checked once
       against the default ones.
   * - DR13
     - medium
     - Only the switch bench had been run at the crossings that the ranges allow. The bias
       resistor sets the NMOS cascodes' headroom, so ss with res bcs and ff with res wcs move it
       where no locked corner looks.
     - Each block's shortest bench is run once at fast and hot with 1.08 V, at ss with bcs
       passives and at ff with wcs passives.
     - Now: ``make crossings`` (corners in ``bench/crossings.toml``) and its table in the README.
   * - DR14
     - medium
     - The DAC step kicks OTA1's output before it slews back, and no bench measured the residual at
       the fall of p2, so lowering OTA1's crossover for DR11 could break settling unseen.
     - The settling bench of DR4. It set OTA1's final current and CMFB capacitors in DR11. With
       the extracted OTA1 the residual at ff, 85 C read 1.3e-4 (2.6e-4 at 1.08 V), set by the slow
       recovery of the output common mode; 2.2 pF sense capacitors doubled the common-mode
       loop's speed in p2 (``doc/failures/settling-low-supply.md``).
     - Now: the row ``ota1_settling`` at every corner and ``ota1_settling_low_supply`` at ff, 85 C
       and 1.08 V, on the extracted OTA1.
   * - DR15
     - medium
     - valid rose at 6.64 us at every corner, but OTA1's sampled output common mode stayed outside
       its 10 mV band until 7.12 us at ss_cold: it stepped when rst fell and recovered over
       microseconds, so valid claimed a converter that had not settled.
     - The preset held the CMFB node at vbp, 6.5 to 12.8 mV from the gate voltage the loop settles
       to, and the switched capacitors were referred to vbp too. OTA1's preset and reference now come
       from a half copy of its output branch (cmref), with an 8 um preset switch
       (``doc/failures/cmfb-preset-reference.md``).
     - Now: the row ``wake_valid_after_settling`` holds valid after the last of the bias and both
       common modes at every corner (1.67 us of margin at ss_cold in CI with valid at 4.69 us), and
       ``wake_valid_5us`` holds valid within 5 us. The wake bench was run once at the seven crossings
       (README, Wake-up and Crossings).
   * - DR16
     - high
     - Nothing saw the resonator's sign. The model found capacitors by name, and g*x2 (about 2e-4
       Vref a cycle) lies far below the loop-equation band. Cg wired on the same side gives real
       NTF zeros and about 81 dB in the ideal loop, near the 78 dB model row once noise is added.
     - The model takes Cg's size and sign from the switches on its plates (``tools/netlist.py``)
       and fails on any other wiring. The loop equations of the model and of ``tools/measure.py``
       carry -g*x2[n] with g from that reading.
     - Now: the row ``model_ideal_sqnr`` holds the model's SQNR with the netlist's coefficients,
       ideal OTAs, no noise and no offset to 86.5 dB, and the row ``resonator_gain`` holds g from
       ``bench/resonator.sp`` on transistors to 3e-4 to 5e-4. The planted fault
       ``tests/faults/cg_same_side.patch`` must fail ``model_ideal_sqnr``. Unit tests in
       ``tests/test_netlist.py`` cover the crossed and same-side wiring and six other wirings.
   * - DR17
     - medium
     - With OTA1 chopped at the start of p1, x1[n] and x1[n+1] lie in opposite chop states, so each
       sampled step carries 1.8 times OTA1's offset with alternating sign, which a sound circuit with
       a 7 mV offset would show as loop-equation misses.
     - The loop-equation checks compare two-cycle sums, where the alternation cancels.
     - Now: ``tools/measure.py`` checks x1[n+2] - x1[n] against the sum of the two expected steps,
       with the band unchanged, in the convert, swing, loop and chopper benches. Unit tests in
       ``tests/test_measure.py``: a synthetic run with 1.8 times 10 mV of alternation gives no miss,
       and a factor-2 step error is still caught. The chopped loop bench at tt reads no miss.
   * - DR18
     - medium
     - The plan's noise budget used tt's kT/C at ff_hot. With Cs1 at 1.5 pF the sum gives 86.3 dB at
       ff_hot, and the model read up to 0.6 dB below its own sum with about 1 dB of seed spread.
     - Cs1 about 1.9 pF and Ci1 about 9.5 pF come with the chopper. The model's figure is judged
       over three seeds with each source's in-band noise printed.
     - Now: the model bench runs seeds 1 to 3 with both comparator offset signs, reports the worst
       as ``model.sndr_db``, and prints each source's in-band noise at the input by removal
       (``model.noise_*_uv``). Cs1 is 1.9 pF and Ci1 9.5 pF in ``cells/swnet.sp``, with the input
       switches scaled by 1.26 (``bench/switches.sp``).
   * - DR19
     - medium
     - The chopper, the divider and Cg's switches add devices and a settling event to every
       whole-circuit cycle, perhaps 20 to 30% of the CPU of a run, near the 12,000 s budget.
     - The rate of one chopped 40-cycle loop run is measured before the chopper lands.
     - Now: in a scratch copy the chopper on the earlier OTA1 took the 40-cycle loop run at tt from
       75 to 87 s of CPU to 96 to 123 s, +29 to +41%, from the added devices' evaluations and 8% more
       Newton iterations (``doc/failures/chopper-cpu-rate.md``). The whole-circuit decks now run at
       chgtol = 1e-13 beside trtol = 25, each checked once against the run without it (README, Run
       time), and ``.ci/run`` prints the CPU time of the whole run.
   * - DR20
     - medium
     - The chop clock's source and reset state were open. A divider that the operating point leaves
       at mid-rail turns both chopper phases half on, and an unknown first state flips the sign of
       the chopper bench's mean.
     - A divide-by-two in the switch network, held by rsta, with non-overlapping phases, printed by
       the benches at the operating point, in power-down and in reset. It is clocked by the fall of
       p2, in the gap before p1, because toggled at the rise of p1 its residue read as a negative g
       (``doc/failures/chop-toggle-resonator.md``).
     - Now: the loop, wake and powerdown benches print the highest value of min(ch1, ch2) over the
       run, from its operating point, as a share of the supply, at most 0.5 (``chop_phases_apart``,
       ``chop_phases_apart_wake``, ``chop_phases_apart_powerdown``), the loop bench the first
       counted cycle's chop state (``chop_first_state``, 2) and repeated states
       (``chop_alternation``, 0). The planted fault ``tests/faults/chop_clock_held.patch`` holds the
       divider and must fail ``chopper_residual_offset``.
   * - DR21
     - high
     - At fs, -20 C and 1.08 V the loop and convert decks found no operating point, and at tt they
       converged only through ngspice's transient fallback.
     - In p1 the summer nodes reach only capacitors, the comparator's gates and an open switch, so
       leakage below ngspice's current tolerance set them. The whole-circuit decks start them at
       vcmi with ``.ic``, and the powerdown deck the integrators' plates too
       (``doc/failures/summer-operating-point.md``).
     - Now: ``bench/crossings.toml`` has sf and fs at 1.08 V at -20 C and 85 C, and ``make
       crossings`` runs the loop and resonator benches there as well. The convert, swing, loop, power
       and powerdown decks converged by Newton at all ten corners in short runs; the loop bench at
       all ten read no miss (README, Crossings, for the run and its date). The stability bench found
       no operating point at fs_cold_low, which stands in ``signoff/pending``.
   * - DR22
     - high
     - With the comparator's supply cut, d keeps or loses its last decision, and the output buffer
       had no held state: in a slice at ff_hot, a second stage on vdd and vss drove dout high against
       an NMOS pull-down on pd and drew 964 uA after d = 1, and leaked 103 nA after d = 0. A powerdown
       bench entered from one input only ever meets one polarity.
     - The output buffer is gated by pdb instead of d: its first stage is NAND(d, pdb), held high with
       its NMOS stack on vssf, and the second stage is an inverter held low with its PMOS on vddh, so
       dout is low in power-down whatever d was left at. The pull-down on pd is gone.
     - Now: the powerdown deck (+0.5 FS) and ``bench/powerdown_negative.sp`` (-0.5 FS) enter power-down
       with the last decision high and low; both print d before power-down and dout in it, and
       ``powerdown_current_negative`` holds the second at ff_hot.
   * - DR23
     - medium
     - pd comes from the sequencer on vddd but reaches PMOS gates on vdda (the headers, the
       power-down inverters, the NOR gates). With pd 50 mV below vdda a slice's header leak doubled,
       and with vddd at 1.08 V against vdda at 1.32 V it rose to 0.72 uA.
     - No level shifter: the macro has no vddd pin, and every corner has vddd equal to vdda. The
       port table and the datasheet require pd and rst to swing to vdda.
     - Run once: the powerdown deck at ff_hot with vddd at 1.27 V read 0.232 uA against 0.171 uA
       (README, Power-down).
   * - DR24
     - low
     - The kit's model reads the off current of one wide PMOS finger far below that of the same width
       in narrow fingers (a 64/0.5 um single finger 1.2 nA against 16 nA as eight 8 um fingers), and
       a wide NMOS finger above it, so a header netlisted as one finger hides about 24 nA.
     - The headers are netlisted in fingers of 8 um or less (64 um with ng=8, 48 um with ng=8), the
       footer with ng=4, as they are to be drawn.
     - Now: ``make leakage`` splits the power-down current by device from a transient of the
       powerdown bench at ff_hot (README, Power-down).
   * - DR25
     - high
     - Once the switch network is drawn, its extraction names the devices in Magic's way and adds
       dummy capacitors, so anything that finds a capacitor or a switch by its schematic instance name
       in the simulated netlist fails, and a planted fault that patches ``cells/swnet.sp`` no longer
       reaches the simulation.
     - Design values come from the blocks' schematics in ``cells/``, which LVS ties to the layout, and
       each layout script takes its devices' sizes from its block's netlist, so that one patch reaches
       both.
     - Now, as far as OTA1 and the decks that rebuild the switch network: ``layout/ota1.py`` reads
       every device's model, nets and size from ``cells/ota1.sp`` and stops on any device that it
       cannot place (``tests/test_layout_netlist.py``); the model's noise deck and the stability bench
       take their sizes from ``cells/swnet.sp`` (DR29). Waits: the switch network's layout and the
       capacitance reading of the model and ``tools/netlist.py``, which still take the netlist under
       test, and the faults' layout builds, come with the drawn switch network (``review_dr25``).
   * - DR26
     - high
     - Cs1 at 3.7 pF moves about 3 pC a side on the worst DAC step, 79 ns of slewing at 37.5 uA a side
       against a p2 of 89.5 ns; static slew current for it takes the macro to about 345 uW, and a
       wider OTA1 would leak past the 0.2 uA stretch asleep.
     - No phase split. OTA1 was resized three times within the 350 uW limit, each try held to settling
       at ss_cold and at ff, 85 C, 1.08 V, both phase margins, its gain, the power and the power-down
       current. None reached 86 dB (best 85.0 dB at tt and 326 uW, with Cs1 2.85 pF, B = 1 and a tail
       switch that opens in power-down to hold 0.180 uA), so the circuit keeps its sizes and its
       margins at 175 uW. The adaptive bias was not built, because the noise at the fall of p2 needs
       static pair current that the boost does not give (README, Noise budget for 86 dB).
     - Now: ``doc/failures/ota1-folded-thermal-noise.md`` records each try's settling, stability,
       gain, power, power-down and model figures, and its cells are kept in the history.
       ``stretch_model_sndr`` stands in ``signoff/pending`` with its best figure.
   * - DR27
     - high
     - The shared-run store let one bench's figure come from another bench's run, and its saving was
       never measured alone; with it removed and more blocks drawn, CI could pass 12,000 s of CPU.
     - The store is removed. The swing bench prints the swing rows and the agreement row from its own
       run and fits its own OTA gains. Each bench's CPU is measured alone at each corner.
     - Now: ``make bench-cpu`` (``tools/bench_cpu.py``) and its table in the README (Run time), the
       single runs that priced the store at about 50 s a corner, and the CPU that ``.ci/run`` prints.
       Waits: a timed whole-circuit run with each newly drawn block before its layout key goes in
       (``review_dr27``).
   * - DR28
     - medium
     - The 86 dB budget started from a white floor read at 1 MHz, where unchopped flicker noise
       still weighs, and guessed the excess of OTA1's other devices over its pair; finite gain was
       left out of it.
     - OTA1's in-band sampled noise is split by device from ``.noise`` at the integrating phase's
       operating point, and the budget is redone from it.
     - Now: ``make noise-split`` (``tools/noise_split.py``) at tt and ff_hot, whose groups add up to
       the model's figure within 0.02%; the table and the budget redone from it are in the README
       (Model). The mirrors and sources add about as much as the pair (F near 2), and Cs1's switches
       in p2 13%. OTA2's gain raised from 42.8 to 49 dB moved the model's figure by 0.1 dB in one
       scratch run (failure note), so it was not raised.
   * - DR29
     - medium
     - The model's noise deck and the stability bench wrote Ci1, Cs1 and their switches as fixed
       sizes, so after a resize they would test OTA1 on its old load.
     - Both decks write ``{{cs1}}`` or ``{{xs1vp}}`` where a capacitor or switch of the switch network
       goes, and ``tools/netlist.py`` fills in the sizes from ``cells/swnet.sp``, repeating a
       capacitor's line once for each of its units. The stability bench runs through
       ``tools/deck.py`` for it.
     - Now: tests in ``tests/test_netlist.py`` that every capacitor of both decks comes from the
       netlist, that the first integrator equals the netlist's, and that both decks follow a resized
       network; the resize tries ran both decks at their new sizes.
