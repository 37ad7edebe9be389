# Off current of 1 mA with CLK stopped

Seen: the first power_down run read 991 uA at tt with EN low and CLK stopped, and 0.08 uA once CLK ran (power_down bench, schematic). The bias lines were all at their off rails.

Cause: the operating point rests each comparator's output SR latch on its balance point, where both NANDs conduct about 25 uA. With EN low the clock gate first held clk_gated low, so the comparators evaluated with both latch inputs at VDD, and their output latches saw neither set nor reset. A real part leaves the balance point at once on noise, but the noiseless transient stays on it until a CLK edge couples in.

Fix: two parts.

- The clock gate now holds clk_gated high while EN is low (a NOR of CLK and the inverted EN, then an inverter), so the comparators sit in reset with their latch nodes precharged and the switches hold, whatever CLK does. The close margin did not move (605.2 ps at ff_hot, 521.5 ps at ff and -40 C, clock_gen bench).
- The wake and power_down benches start the 22 output latches from a defined state with `.ic` on FINE0..FINE15 and COARSE0..COARSE5, which the operating point holds and the transient then releases.

The off current is then 0.057 uA at tt and 10.5 uA at ff_hot (power_down bench, schematic, folder bank extracted).
