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
| supply | bias, holder, drivers, logic | current beyond the steered current, midscale | supply_current |
| ripple, IOUT 0.9 and 0.3 V | units, bias | full-scale ripple, VBP tracking, cascode margin | supply_ripple, vbp_tracking, cascode_margin |
| settling | switches, drivers, holder | 0 to 255 settling, DUMP margin on the falling steps | settling, dump_compliance |
| function | logic, drivers, switches, units, bias | code error, full scale, zero, test read and select, from power-up | function, function_full_scale, function_zero, test_read, test_select |
| headroom (crossings/headroom.sp) | units, bias, switches | drop on each element of one unit, full scale, at code 255 with VDDA 50 mV low and IOUT at 0.9 V | none, it explains cascode_margin |

The linearity testbench was not run at the crossings. Its post script needs all 256 codes, and a sweep takes 2 to 10 minutes. The function testbench reads fourteen codes and full scale against the endpoint line, and the headroom deck prints full scale at IOUT 0.9 V. No crossing was run with mismatch.

## How a run is built

crossings/run.tcl writes each deck from the testbench in benches/ with the header that a sign-off run gives a corner: the kit's combined model files for the process, resistor and capacitor corners, `.temp`, `.param vdd`, `vddd` and `vout`, the leaf-cell netlists from build/spice and the kit's standard cells that the logic names. ngspice runs each deck with one thread in its own folder under build/crossings/, and the testbench's own post script reads it there (SIGNOFF_DIR). Figures go to build/crossings/figures.csv. A run whose ngspice fails, logs an error or prints no figure is reported as failed. At most two ngspice run at once.

To check the header, the stability deck was built with the ss_cold settings and run the same way. It gave a phase margin of 72.5105 deg, equal in every printed digit to `signoff sim` of the stability testbench at ss_cold, both of commit 1200640.

## Results

Every figure below comes from one `make crossings` run of commit 189422b (the circuit of commit 1200640), on the schematic netlists, with nothing extracted and no mismatch. The rows' limits are the specification's, except function_full_scale, test_read, test_select, dump_compliance, vbp_tracking and cascode_margin, which are the project's own. Figures that miss their row are in bold.

| Figure | Row and limit | ss_cold_low_rc | ff_hot_low_vdda | tt_vddd_high | tt_vddd_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|
| phase margin, deg | stability, at least 45 | 67.6 | 64.8 | 65.4 | 65.1 | 67.7 | 62.5 |
| current beyond the array, uA | supply_current, at most 40 | 26.7 | 27.2 | 26.2 | 26.3 | 26.2 | 26.3 |
| ripple at 0.9 V, uA | supply_ripple, at most 1.25 | 1.04 | 1.20 | 0.94 | 0.90 | 0.89 | 0.90 |
| ripple at 0.3 V, uA | supply_ripple, at most 1.25 | 1.07 | 0.87 | 0.98 | 1.01 | 0.99 | 1.00 |
| VBP tracking at 0.9 V, mV | vbp_tracking, at most 0.06 | 0.047 | **0.083** | 0.051 | 0.041 | 0.046 | 0.044 |
| VBP tracking at 0.3 V, mV | vbp_tracking, at most 0.06 | 0.040 | 0.037 | 0.038 | 0.035 | 0.036 | 0.037 |
| cascode margin at 0.9 V, mV | cascode_margin, at least 50 | 229 | **7.4** | 126 | 302 | 174 | 257 |
| cascode margin at 0.3 V, mV | cascode_margin, at least 50 | 500 | 519 | 539 | 716 | 587 | 671 |
| 0 to 255 settling, ns | settling, at most 500 | 9.7 | 10.5 | 10.4 | 10.1 | 10.2 | 10.0 |
| 255 to 0 settling, ns | | 14.8 | 22.8 | 19.1 | 13.9 | 16.3 | 16.4 |
| DUMP margin, V | dump_compliance, at least 0 | 0.049 | 0.043 | 0.028 | 0.207 | 0.118 | 0.114 |
| code error, LSB | function, at most 1 | 0.076 | 0.071 | 0.069 | 0.053 | 0.055 | 0.064 |
| full-scale error, % | function_full_scale, at most 3 | 0.14 | 0.018 | 0.066 | 0.033 | 0.045 | 0.047 |
| code 0, LSB | function_zero, at most 1 | 2.5e-7 | 5.0e-8 | 1.2e-7 | 3.5e-8 | 9.5e-8 | 2.5e-8 |
| test read, LSB | test_read, at most 0.1 | 0.032 | 0.055 | 0.039 | 0.030 | 0.036 | 0.033 |
| test select, LSB | test_select, at most 1 | 0.078 | 0.083 | 0.075 | 0.059 | 0.062 | 0.070 |
| full scale, VDDA 50 mV low, IOUT 0.9 V, uA | full_scale, 1236.75 to 1313.25 at VDDA itself | 1272.3 | 1273.7 | 1273.5 | 1275.0 | 1274.0 | 1275.0 |

The function testbench took 4 to 9 minutes a run and the others under 2 minutes. All 42 runs finished without an ngspice error. The headroom deck ran at the four locked corners in the same way, for the comparison below.

## Where a row is missed

- **Cascode margin at ff_hot_low_vdda.** With IOUT at 0.9 V, MC's VSD less its Vdsat falls to 7.4 mV in the ripple trough, against the project's 50 mV. The headroom deck (crossings/headroom.sp, an operating point at code 255 with VDDA 50 mV low and IOUT at 0.9 V) shows where the headroom goes, at the crossing and at the locked corners, in the same run.

  | At the trough, IOUT 0.9 V | ff_hot_low_vdda | ss_hot | tt | ss_cold | ff_hot |
  |---|---|---|---|---|---|
  | drop on the unit resistor, mV | 363 | 339 | 298 | 321 | 272 |
  | MP, VSD less Vdsat, mV | 81 | 72 | 85 | 66 | 101 |
  | MC, VSD less Vdsat, mV | 6.7 | 59 | 214 | 151 | 270 |
  | MC's Vdsat, mV | 131 | 117 | 97 | 81 | 116 |
  | switch drop, mV | 21 | 28 | 24 | 30 | 21 |

  At the crossing the unit resistor drops 24 mV more than at ss_hot with the same resistor corner and temperature, and MC's Vdsat is 14 mV higher. MP and MC together keep 88 mV beyond Vdsat, so no placement of VBC gives both 50 mV. The output ripple there is 1.20 uA, inside the specification's 1.25 uA on the schematic, with little left for the extracted array.
- **VBP tracking at ff_hot_low_vdda.** VBP's 1 MHz amplitude relative to VDDA is 0.083 mV with IOUT at 0.9 V, over the plan's 0.06 mV. The row is already open at ss_hot.

Every other figure meets its row at every crossing. The lowest DUMP margin, 28 mV at tt_vddd_high, comes with VDDA at 1.71 V, which lowers the cells' compliance limit of VDDA less 0.7 V.

## Rerunning

`make crossings` runs every crossing, two ngspice at a time, in about 30 minutes on a shared machine. `tclsh crossings/run.tcl -bench BENCH CROSSING` reruns one testbench at one crossing, and the names tt, ss_cold, ss_hot and ff_hot run the locked corners with the same header for comparison. build/crossings/figures.csv gathers the figures of every run folder with the commit of each run.
