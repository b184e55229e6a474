# Design failures

Each note gives what failed, its cause and the fix.

## Holder

- **False operating point.** With nfet_01v8 2/2 mirror loads the mirror node sat near 0.7 V, the DUMP-side input device settled in triode, and DUMP sat at 0 V at ff_hot with IOUT at 0.3 V. The loads are now nfet_01v8_lvt 10/2, which keep the mirror node near 0.45 V.
- **Low first-stage gain.** At L = 0.5 um the input pair's drain-induced barrier lowering held the first stage to a gain of about 12, so the offset was 23 to 32 mV. The pair is now 60/1.
- **Boost device leakage.** An lvt boost PMOS leaked about 1 uA at ff_hot with 7 mV of VSG, which gave 27 mV of offset. The boost device is a standard pfet_01v8.
- **Sink in triode.** An nfet_01v8 40/0.5 sink entered triode at IOUT 0.3 V and 1.28 mA, with 165 mV of offset at tt. The sink is an nfet_01v8_lvt 150/0.15.
- **Tail headroom.** A tail in moderate inversion (16/2) kept only 28 mV at ss_cold with VDDA at 1.66 V and IOUT at 0.9 V. The tail and its diode are wider and run in weak inversion, which leaves 62 mV.
- **Boost oscillation.** With a 200/0.5 sink (about 0.7 pF of gate) the kick path relaxation-oscillated and pulled DUMP to 0.02 V. The smaller 0.15 um sink stopped it.

## Testbenches

- **Readings across an edge.** The function testbench first averaged each code over a window that ended on the next code's edge, so a synthetic ideal DAC read 3 LSB off at code 0. Each reading now stops 20 ns ahead of the next edge, and a test runs the post script on a synthetic ideal run.
- **Test-mode readings.** The strobe readings first ran past the point where the next strobe's code is set, which read the segments of code 240 under code 112. Readings now end half a strobe period after their strobe.
