# Hold settling after a full-scale step with the averaging network

With the averaging network in place, hold_settling at ss_hot rose from 0.18 to 0.29 LSB (limit 0.25), and hold_gain_error at tt from 0.289 to 0.301 % (limit 0.3). The held difference of the first sample after a 0.92 V step was 1.6 mV short at the sampling edge and fell another 2.7 mV during the hold, against 1.2 and 1.5 mV without the network (schematic, track_hold deck at ss_hot run with its waveforms written out). A larger hold capacitor (1.45 pF) changed the settling figure by only 0.01 LSB, and the T/H dummy ratio not at all.

The preamp outputs approach their saturated levels for several nanoseconds after the step, and each input device's gate-drain capacitance carries that motion into the hold node, before and after the switches open. The network changed how the outputs near the ends settle, and the plain dummies of the old array had happened to move the other way and cancel part of it.

Each preamp and each dummy now has a 2 x 2 um MIM capacitor (about 9 fF) from each input to the opposite output, which cancels the gate-drain coupling for the differential output. In the CI run of commit 6532bff hold_settling is 0.01 to 0.03 LSB at every corner and hold_time_constant 187 to 247 ps. In `signoff sim` runs of the track_hold bench at ss_hot, 2.2 um caps gave 0.08 LSB and 3 um caps overcompensated (0.48 LSB). The added linear capacitance moved the hold gain error up by about 0.04 %, so the T/H dummies were scaled by 1.012 (NMOS 0.612, PMOS 0.541 of their switches): hold_gain_error is now -0.21 to +0.23 %. The bandwidth at ss_hot fell from 122.7 to 117.8 MHz, and the latch bandwidth from 116.2 to 111.9 MHz (limits 100 MHz).
