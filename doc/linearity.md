# Linearity sweep

The linearity testbench solves all 256 codes as DC operating points of the whole circuit, with IOUT held at 0.3 V or 0.9 V. The codes come through the logic from kit buffers, and the sweep visits them so that each step turns exactly one segment (the upper nibble one thermometer step at a time, the lower nibble in Gray order). Each point starts from the solution of the one before.

## Tolerance

The output is 1.27 mA at full scale, and one LSB is 5 uA, so a point must be solved far tighter than ngspice's default reltol of 1e-3. At that tolerance VBP is converged only to about 0.5 mV, which moves the 255 units by about 1.8 uA together, and a point that needs gmin stepping can stop well away from its true solution.

- In a reduced deck at ss_cold (the binary segments alone, 16 codes, reltol 1e-3), the three points solved by gmin stepping read VBP 24 mV high, and code 0 read 6 uA instead of zero. The points solved directly agreed with each other to the last digit.
- In the whole circuit, ss_cold, mismatch sample 2, code 246 alone read 0.16 LSB high at reltol 1e-3 and agreed with its neighbours at 1e-5.

The testbench therefore runs at reltol 1e-5. At tt this costs nothing: the sweep takes 9,851 Newton iterations at 1e-5 against 9,892 at 1e-3 (schematic array, nominal, IOUT 0.9 V).

TOLERANCE_TABLE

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

The drawn array adds the dummy units and splits each device into its fingers, so a sweep of the extracted array costs about 1.85 times the schematic's: 3 min 43 s against 2 min at tt, nominal, IOUT 0.9 V (`signoff sim` of commit f1e19f2 with the extracted array, machine shared with other runs).

CI_TIME
