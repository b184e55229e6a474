# Linearity sweep

The linearity testbench solves all 256 codes as DC operating points of the analog core (idac8_analog: the bias, the holder and the drawn array's extraction), with IOUT held at 0.3 V or 0.9 V. Each switch gate line is held at one of the two levels its driver gives in DC, VGATE for off and VSS for on. The sweep visits the codes so that each step turns exactly one segment (the upper nibble one thermometer step at a time, the lower nibble in Gray order), and each point starts from the solution of the one before. The generator benches/linearity_codes.tcl writes the gate sources from the decode in benches/gates.tcl, which the model testbench shares.

## Gate levels

In DC the drivers' output stages connect each gate line either to VGATE through a PMOS or to VSS through an NMOS, and a switch gate draws no current, so the line sits at the rail. The drivers add only their leakage through the gate rail's resistor, which lowers VGATE by a negligible amount. The logic and the drivers are therefore left out of the sweep. The function testbench runs them through a code sequence at every corner, and the logic testbench checks the decode of every code.

We compared the two testbenches on the nominal circuit, IOUT at 0.3 V and 0.9 V, every corner. One side is the CI run of commit 4cdd251, whose testbench drove the codes through kit buffers, the logic and the drivers. The other is this testbench (sign-off sims of the commit that introduced it, 134094e, with the array's schematic as in that CI run).

| Corner | Largest difference of any code, IOUT 0.3 V | Largest difference of any code, IOUT 0.9 V | Full scale at 0.9 V |
|---|---|---|---|
| tt | 7.3e-6 LSB | 5.8e-5 LSB | 1274.695 uA on both |
| ss_cold | 3.6e-6 LSB | 1.5e-7 LSB | 1272.606 uA on both |
| ss_hot | 2.4e-4 LSB | 1.9e-6 LSB | 1273.601 uA on both |
| ff_hot | 2e-8 LSB | 1.7e-5 LSB | 1278.027 uA on both |

Mismatch samples can't be compared this way. The kit draws its mismatch in the order the devices are instantiated, so the same seed gives other draws once the logic and drivers are gone.

## Tolerance

The output is 1.27 mA at full scale, and one LSB is 5 uA, so a point must be solved far tighter than ngspice's default reltol of 1e-3. At that tolerance VBP is converged only to about 0.5 mV, which moves the 255 units by about 1.8 uA together, and a point that needs gmin stepping can stop well away from its true solution.

- In a reduced diagnostic deck of commit 1200640 at ss_cold (the binary segments alone, 16 codes, reltol 1e-3), the three points solved by gmin stepping read VBP 24 mV high, and code 0 read 6 uA instead of zero. The points solved directly agreed with each other to the last digit.
- In the whole circuit of commit da734e9 at ss_cold, mismatch sample 2, code 246 alone read 0.16 LSB high at reltol 1e-3 and agreed with its neighbours at 1e-5 (design review, F1).

The testbench therefore runs at reltol 1e-5. At tt this costs nothing: the sweep takes 9,851 Newton iterations at 1e-5 against 9,892 at 1e-3 (schematic array, nominal, IOUT 0.9 V).

We checked the tolerance on mismatch sample 2 (seed 2), IOUT at 0.9 V, extracted array, by rerunning the sign-off deck of that sample with only reltol changed, from 1e-5 to 1e-6 (`signoff sim` of commit 134094e).

| Corner | Largest move of codes 1 to 255 | Move of code 0 | Full scale | Change of full scale |
|---|---|---|---|---|
| tt | 7.0e-4 LSB | 2.4e-5 LSB, see below | 1279.642 uA | -0.0003 % |
| ss_cold | 7.5e-4 LSB | none | 1277.228 uA | -0.0003 % |

At tt and reltol 1e-6 the first point of the sweep, code 0 from a cold start, found no Newton solution, and ngspice fell back to its transient operating point, which read -0.128 uA. That point is not a converged solution, so we reran the deck with one extra point ahead of the sweep for the solver to start from, and code 0 then moved by 2.4e-5 LSB. Every code stays within 0.01 LSB and full scale within 0.05 %.

## Convergence

With the gate lines at the rails a sweep needs gmin stepping at its first point and at the operating point at full scale that follows it, and rarely anywhere else (see CI time). One ss_cold run of the extracted array, nominal, IOUT 0.9 V, took 37 s alone on the machine (`signoff sim` of commit 134094e).

The earlier testbench drove the codes through the logic and the drivers, and at ss_cold it needed dynamic gmin stepping at about 90 points a sweep and 8 minutes a run on the schematic array. We took that deck apart at ss_cold, IOUT 0.9 V, nominal, schematic array, to find the cause. Each line below is one diagnostic run of the sign-off deck of commit 1200640, changed as it says. The ideal elements in some of them are diagnostic only.

| Deck | Points needing gmin stepping | Time |
|---|---|---|
| sign-off deck as it was | 93 | 10 min 23 s |
| itl1 1000, itl2 500 | 18 | 12 min 41 s |
| itl1 1000, itl2 500, reltol 1e-5 | 15 | 10 min 51 s |
| logic and drivers alone (array, bias and holder removed) | first point only | 4 s, 15 iterations a point |
| holder replaced by an ideal source on DUMP | first point only | 1 min 42 s |
| drivers replaced by gate sources that switch rail to rail with the logic | first point only | 29 s |

Every block converges on its own, and so does the analog part when the switch gates move from rail to rail. Within one Newton solve the driver of the segment that changes takes about fifteen iterations to settle, and in those iterations its switch gates stand between the rails, so the segment node and the holder loop are pulled far from their solution. At ss_cold the nearly floating nodes recover slowly, and many points run out of iterations. The same circuit in a real transition is held by its capacitances, so this is a property of the DC solve and not of the design. Device bypass, the KLU solver, half steps of the code bits, other sweep orders, gshunt and gmin did not help.

The drawn array adds the dummy units and splits each device into its fingers. Through the logic and the drivers, a sweep of its extraction at ss_cold took more than 30 minutes a run, which is why the whole-circuit configuration simulated the schematic array until the gate sources replaced the drivers in this testbench.

## CI time

The CI run of commit 7d72021, on a clean clone with an empty HOME, took 25 minutes on 8 cores and 134 CPU-minutes in all, faults and the drawn array's own configuration included, while two crossing runs of ngspice shared the machine. On two cores the same work takes a little over an hour. The times below are those of each run folder, with up to eight runs sharing the cores.

| Testbench | Runs | Longest run | All runs |
|---|---|---|---|
| linearity | 48 | 1.5 min | 39 min |
| function | 4 | 13.4 min | 51 min |
| ripple | 8 | 2.6 min | 19 min |
| settling | 4 | 4.3 min | 16 min |
| itest | 4 | 1.9 min | 7 min |
| stability | 4 | 1.9 min | 6 min |
| model | 4 | 1.1 min | 4 min |
| flow | 1 | 1.6 min | 1.6 min |
| supply | 1 | 1.1 min | 1.1 min |

Of the 48 linearity sweeps, one (ss_cold, IOUT 0.3 V) needed gmin stepping at one point beyond its first, and none needed source stepping or a transient operating point. The function testbench, a 124.5 us transient of the whole circuit with the extracted array, is now the longest run.
