# Linearity sweep

The linearity testbench solves all 256 codes as DC operating points of the whole circuit, with IOUT held at 0.3 V or 0.9 V. The codes come through the logic from kit buffers, and the sweep visits them so that each step turns exactly one segment (the upper nibble one thermometer step at a time, the lower nibble in Gray order). Each point starts from the solution of the one before.

## Tolerance

The output is 1.27 mA at full scale, and one LSB is 5 uA, so a point must be solved far tighter than ngspice's default reltol of 1e-3. At that tolerance VBP is converged only to about 0.5 mV, which moves the 255 units by about 1.8 uA together, and a point that needs gmin stepping can stop well away from its true solution.

- In a reduced diagnostic deck of commit 1200640 at ss_cold (the binary segments alone, 16 codes, reltol 1e-3), the three points solved by gmin stepping read VBP 24 mV high, and code 0 read 6 uA instead of zero. The points solved directly agreed with each other to the last digit.
- In the whole circuit of commit da734e9 at ss_cold, mismatch sample 2, code 246 alone read 0.16 LSB high at reltol 1e-3 and agreed with its neighbours at 1e-5 (design review, F1).

The testbench therefore runs at reltol 1e-5. At tt this costs nothing: the sweep takes 9,851 Newton iterations at 1e-5 against 9,892 at 1e-3 (schematic array, nominal, IOUT 0.9 V).

We checked the tolerance on mismatch sample 2 (seed 2), IOUT at 0.9 V, by rerunning the sign-off deck of that sample from the CI run of commit 4cdd251 with only reltol changed (schematic array).

| Corner | Tolerances compared | Largest move of any code | Full scale | DNL | INL |
|---|---|---|---|---|---|
| tt | 1e-5 and 1e-6 | 2e-8 LSB | 1276.83 uA at both | 0.0401 LSB at both | 0.0923 LSB at both |
| ss_cold | 1e-4 and 1e-5 | 4.8e-7 LSB | 1273.85 uA at both | 0.0404 LSB at both | 0.0944 LSB at both |

At ss_cold a run at reltol 1e-6 falls back from gmin stepping to source stepping and then to ngspice's transient operating point at dozens of points, and the transient operating point starts from zero and stops after a fixed time, so it is no reference. We stopped that run after 48 minutes and compared 1e-4 with 1e-5 there instead.

## Convergence

At ss_cold a sweep needs dynamic gmin stepping at many points, and each such point costs a cold operating point of several hundred Newton iterations. We took the deck apart at ss_cold, IOUT 0.9 V, nominal, schematic array, to find the cause. Each line below is one diagnostic run of the sign-off deck of commit 1200640, changed as it says. The ideal elements in some of them are diagnostic only and never stand in a product testbench.

| Deck | Points needing gmin stepping | Time |
|---|---|---|
| sign-off deck as it is | 93 | 10 min 23 s |
| itl1 1000, itl2 500 | 18 | 12 min 41 s |
| itl1 1000, itl2 500, reltol 1e-5 | 15 | 10 min 51 s |
| logic and drivers alone (array, bias and holder removed) | first point only | 4 s, 15 iterations a point |
| holder replaced by an ideal source on DUMP | first point only | 1 min 42 s |
| drivers replaced by gate sources that switch rail to rail with the logic | first point only | 29 s |

Every block converges on its own, and so does the analog part when the switch gates move from rail to rail. The failures come from the drivers and the holder together. Within one Newton solve the driver of the segment that changes takes about fifteen iterations to settle, and in those iterations its switch gates stand between the rails, so the segment node and the holder loop are pulled far from their solution. At ss_cold the nearly floating nodes recover slowly, and many points run out of iterations. The same circuit in a real transition is held by its capacitances, so this is a property of the DC solve and not of the design.

Changes to the solve that did not help at ss_cold:

- device bypass, which runs the tt sweep 2.5 times as fast with currents that agree within 2.5 pA, but gives more failed points at ss_cold;
- the KLU solver, which fails at fewer points but whose gmin stepping then fails too and falls back to source stepping, which costs more;
- half steps of the code bits, the reverse sweep order, every Gray row in the same direction, each code visited twice, gshunt 1e-12 and gmin 1e-10.

The drawn array adds the dummy units and splits each device into its fingers, so a sweep of the extracted array costs about 1.85 times the schematic's: 3 min 43 s against 2 min at tt, nominal, IOUT 0.9 V (`signoff sim` of commit f1e19f2 with the extracted array, machine shared with other runs). At ss_cold a sweep of the extracted array with mismatch took more than 30 minutes and had not finished (sample 2 of the same commit's deck, reltol 1e-5, machine shared). The whole-circuit configuration therefore simulates the array's schematic, with the capacitance that the extraction gives between the array's ports, and the drawn array's own configuration runs the full-scale and ripple benches on the extraction. The extraction holds capacitance only, so in a DC sweep it differs from the schematic only by the dummies, which carry no current, the split of each device into its fingers, and the resistor's extracted length (59.03 um against 59 um).

## CI time

The CI run of commit 4cdd251, on a clean clone with an empty HOME, took 50 minutes on 8 cores and 295 CPU-minutes in all, over the aim of 30 minutes and 200 CPU-minutes. One more ngspice run shared the machine throughout. No linearity run in it needed source stepping or a transient operating point.

| Corner | Linearity runs | Points needing gmin stepping, mean over its runs | Longest run |
|---|---|---|---|
| tt | 12 | 6 | 10.6 min |
| ss_cold | 12 | 88 | 19.0 min |
| ss_hot | 12 | 7 | 3.5 min |
| ff_hot | 12 | 24 | 8.9 min |

The run times are wall times with eight or nine runs sharing eight cores. The same ss_cold run of sample 2 on a machine with only one other run took 8 min 2 s, needed gmin stepping at 92 points and gave the CI run's currents to the last digit. The other testbenches took at most 6 minutes a run (function, about 5.5 minutes at each corner), and the drawn array's own configuration ran beside them in about 8 minutes. The linearity sweep at ss_cold is what keeps CI over its aim, and it stays listed in signoff/pending.
