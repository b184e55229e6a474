# Crossings

The locked sign-off corners pair the slow process with high resistor and capacitor corners and the fast process with low ones, and each sets the two supplies in one fixed way. Before the corners count as closed, the specification asks for each block's shortest testbench to run once at the crossings that the supply, temperature and process ranges allow. Those crossings cannot be sign-off corners, so `make crossings` builds each deck the way a sign-off run does and runs it outside CI.

## Crossings run

| Crossing | Process | Temperature | VDDA | VDDD | Resistor and capacitor | What it crosses |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | ss | -20 C | 1.71 V | 1.89 V | low | slow and cold with the low passives (ss_cold has them high) |
| ff_hot_low_vdda | ff | 85 C | 1.71 V | 1.71 V | high | fast and hot at the low supply with the high passives (ff_hot has 1.89 V and low passives) |
| tt_vddd_high | tt | 27 C | 1.71 V | 1.89 V | typical | logic supply above the analog supply |
| tt_vddd_low | tt | 27 C | 1.89 V | 1.71 V | typical | logic supply below the analog supply |
| tt_rc_high | tt | 27 C | 1.8 V | 1.8 V | high | typical transistors with high passives |
| tt_rc_low | tt | 27 C | 1.8 V | 1.8 V | low | typical transistors with low passives |

The two supply crossings run at the typical process and 27 C. The locked corners already hold each of them at one process end (ss_cold has VDDD 1.89 V against VDDA 1.71 V, and ff_hot the reverse), so the crossing runs add the typical process. At ff_hot_low_vdda the kit's paired high resistor and high capacitor files are used.

## Testbenches

Every run uses a whole-circuit testbench, so each exercises every block. The table gives the figure that each testbench is run for.

| Testbench | Blocks it shows | Figures | Rows |
|---|---|---|---|
| stability | holder | phase margin at code 0 and 255, IOUT 0.3 and 0.9 V | stability |
| linearity, IOUT 0.9 V | units, bias, holder, switches | DNL, INL and full scale over all 256 codes, nominal | dnl, inl, full_scale |
| supply | bias, holder, drivers, logic | current beyond the steered current, midscale | supply_current |
| ripple, IOUT 0.9 and 0.3 V | units, bias | full-scale ripple, VBP tracking, cascode margin | supply_ripple, vbp_tracking, cascode_margin |
| settling | switches, drivers, holder | 0 to 255 settling, DUMP margin on the falling steps | settling, dump_compliance |
| function | logic, drivers, switches, units, bias | code error, full scale, zero, test read and select, from power-up | function, function_full_scale, function_zero, test_read, test_select |
| headroom (crossings/headroom.sp) | units, bias, switches | drop on each element of one unit, full scale, at code 255 with VDDA 50 mV low and IOUT at 0.9 V | none, it explains cascode_margin |

The function testbench reads fourteen codes and full scale against the endpoint line through the logic, and the headroom deck prints full scale at IOUT 0.9 V. No crossing was run with mismatch.

## How a run is built

crossings/run.tcl writes each deck from the testbench in benches/ with the header that a sign-off run gives a corner: the kit's combined model files for the process, resistor and capacitor corners, `.temp`, `.param vdd`, `vddd` and `vout`, the leaf-cell netlists from build/spice, the drawn array's extraction that `signoff extract signoff/idac8.toml idac8_array` writes to build/extracted, and the kit's standard cells that the logic names. The headroom deck probes one unit's inner nodes in DC, so it keeps the array's schematic. ngspice runs each deck with one thread in its own folder under build/crossings/, and the testbench's own post script reads it there (SIGNOFF_DIR). Figures go to build/crossings/figures.csv. A run whose ngspice fails, logs an error or prints no figure is reported as failed. At most two ngspice run at once.

To check the header, the stability deck was built with the ss_cold settings and run the same way. It gave a phase margin of 72.5105 deg, equal in every printed digit to `signoff sim` of the stability testbench at ss_cold, both of commit 1200640.

## Results

Every figure below comes from one `make crossings` run of commit 08523a7, with the linearity runs added in commit 02ede4e (the same circuit), on the drawn array's extraction, with no mismatch. The ripple and supply rows were run again on commit 7d72021, whose bias block has four reference units and 320 pF on VBP. The other rows are those of commit 08523a7, with two reference units and 160 pF. At the locked corners the change lowered the function testbench's worst code error from 0.076 to 0.073 LSB and its worst test-read error from 0.055 to 0.042 LSB (CI runs of commits aa87c4e and 7d72021), so the function rows below are slightly pessimistic. The rows' limits are the specification's, except function_full_scale, test_read, test_select, dump_compliance, vbp_tracking and cascode_margin, which are the project's own.

| Figure | Row and limit | ss_cold_low_rc | ff_hot_low_vdda | tt_vddd_high | tt_vddd_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|
| phase margin, deg | stability, at least 45 | 66.7 | 63.9 | 64.4 | 64.1 | 66.9 | 61.4 |
| current beyond the array, uA | supply_current, at most 40 | 36.8 | 37.2 | 36.3 | 36.4 | 36.3 | 36.4 |
| DNL at 0.9 V, LSB | dnl, at most 0.5 | 0.0009 | 0.0006 | 0.0006 | 0.0004 | 0.0004 | 0.0005 |
| INL at 0.9 V, LSB | inl, at most 1 | 0.0008 | 0.0005 | 0.0005 | 0.0004 | 0.0004 | 0.0005 |
| full scale at 0.9 V, uA | full_scale, 1236.75 to 1313.25 | 1272.0 | 1276.1 | 1274.4 | 1275.8 | 1274.7 | 1276.0 |
| ripple at 0.9 V, uA | supply_ripple, at most 1.25 | 0.94 | 0.92 | 0.85 | 0.75 | 0.77 | 0.82 |
| ripple at 0.3 V, uA | supply_ripple, at most 1.25 | 0.80 | 0.62 | 0.68 | 0.65 | 0.65 | 0.70 |
| VBP tracking at 0.9 V, mV | vbp_tracking, at most 0.06 | 0.045 | 0.048 | 0.045 | 0.042 | 0.043 | 0.045 |
| VBP tracking at 0.3 V, mV | vbp_tracking, at most 0.06 | 0.044 | 0.040 | 0.041 | 0.040 | 0.040 | 0.042 |
| cascode margin at 0.9 V, mV | cascode_margin, at least 50 | 267 | 63 | 173 | 349 | 227 | 297 |
| cascode margin at 0.3 V, mV | cascode_margin, at least 50 | 536 | 577 | 586 | 763 | 641 | 711 |
| 0 to 255 settling, ns | settling, at most 500 | 12.5 | 13.1 | 16.4 | 16.2 | 19.3 | 17.6 |
| DUMP margin, V | dump_compliance, at least 0 | 0.051 | 0.042 | 0.027 | 0.208 | 0.125 | 0.117 |
| code error, LSB | function, at most 1 | 0.088 | 0.071 | 0.077 | 0.062 | 0.063 | 0.075 |
| full-scale error, % | function_full_scale, at most 3 | 0.22 | 0.098 | 0.036 | 0.066 | 0.018 | 0.085 |
| code 0, LSB | function_zero, at most 1 | 7.8e-5 | 9.4e-5 | 8.5e-5 | 9.5e-5 | 9.1e-5 | 8.7e-5 |
| test read, LSB | test_read, at most 0.1 | 0.051 | 0.059 | 0.054 | 0.047 | 0.048 | 0.054 |
| test select, LSB | test_select, at most 1 | 0.093 | 0.081 | 0.086 | 0.071 | 0.072 | 0.085 |

The function testbench took 10 to 14 minutes a run and the others under 4 minutes. All 48 runs of commits 08523a7 and 02ede4e and the 18 reruns of commit 7d72021 finished without an ngspice error. The headroom deck ran at the four locked corners in the same way (commit 02ede4e), for the comparison below.

## Where a row is missed

No row is missed at any crossing. With two reference units and 160 pF on VBP, the run of commit 08523a7 read 0.070 to 0.087 mV of VBP tracking at every crossing, over the plan's 0.06 mV, as at every locked corner. The lowest DUMP margin, 27 mV at tt_vddd_high, comes with VDDA at 1.71 V, which lowers the cells' compliance limit of VDDA less 0.7 V.

## Cascode margin at ff_hot_low_vdda

The first run of the crossings (commit 189422b, 60 kOhm unit resistor, schematic array) found MC only 7.4 mV beyond its Vdsat in the ripple trough at ff_hot_low_vdda with IOUT at 0.9 V, against the project's 50 mV, and 1.20 uA of ripple there. MP and MC together kept 88 mV beyond Vdsat, so no placement of VBC could give each 50 mV. The unit resistor is now the plan's fallback of 50 kOhm (49.5 um), in the units, the reference cells, the VBC generator and the holder's keep-alive unit. The VBC generator sets MP's share, which does not change, and MC gains the 50 mV that the resistor no longer drops.

The headroom deck (crossings/headroom.sp, an operating point at code 255 with VDDA 50 mV low and IOUT at 0.9 V) shows where the headroom goes now.

| At the trough, IOUT 0.9 V | ff_hot_low_vdda | ss_hot | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| drop on the unit resistor, mV | 305 | 285 | 251 | 270 | 229 |
| MP, VSD less Vdsat, mV | 88 | 76 | 87 | 69 | 103 |
| MC, VSD less Vdsat, mV | 62 | 111 | 260 | 200 | 313 |
| MC's Vdsat, mV | 126 | 114 | 95 | 80 | 115 |
| switch drop, mV | 21 | 28 | 24 | 30 | 21 |

## Rerunning

`make crossings` extracts the drawn array and runs every crossing, two ngspice at a time, in about an hour. `tclsh crossings/run.tcl -bench BENCH CROSSING` reruns one testbench at one crossing, and the names tt, ss_cold, ss_hot and ff_hot run the locked corners with the same header for comparison. build/crossings/figures.csv gathers the figures of every run folder with the commit of each run.
